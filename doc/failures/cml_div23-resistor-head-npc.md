# cml_div23: far resistor head slots at the poly end

Every high_po strip of the drawn cell had its far head slot 0.08 µm further out than the near one: it began 0.08 µm past the end of the resistor marker and ended at the end of the poly. The implants' NPC, drawn 0.095 µm around the poly, then enclosed that slot by 0.095 µm against licon.15's 0.1 µm, and the poly enclosed it by 0 against licon.8's 0.05 µm. The kit's sky130A.lydrc with its front-end rules on found 19 licon.15 and 24 licon.8 items at commit 38f7913. The deck that signoff runs checks NPC only inside the SRAM core, and Magic ignores drawn NPC, so neither reported it.

The cause was the head loop in `resistor()`, which placed both heads' slots at the same offset from the start of each head, although the far head is the near one mirrored. Each slot now starts at the marker's end and ends 0.08 µm inside the poly's end, and both rules have 0 items. The extracted netlist of the cell did not change.

`tools/poly_contacts.py` runs those rules in `make test` on the drawn cell and on the broken case `tests/cases/broken/resistor_head_slot_at_poly_end.patch` (doc/runs/poly-contacts-broken.txt).

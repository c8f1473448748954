# CML 2/3 cell: no division at the hot corners with low passives

The drawn cell's locked limits gained two corners, ff and ss at 125 °C and 1.71 V with low resistors and capacitors, and a run of ff_hot at 1.89 V. On the extracted cell the divider bench gives the following (`signoff sim signoff/cml_div23.toml divider --corner ff_hot,ss_rc_low`, commit 517458f, and the clean-clone run of 64b086d).

| Corner | Lowest input | Highest input | Self-oscillation |
|---|---|---|---|
| ss_rc_low | 0.784 GHz | 2.292 GHz | 0.824 GHz |
| ff_hot, 1.71 V | no input divides | | 0.929 GHz |
| ff_hot, 1.89 V | 0.784 GHz | 2.527 GHz | 0.899 GHz |

## Cause

The replica holds the load swing at a fixed share of vdd, so the regenerative pair's gm·R follows its gm/ID, which falls when hot and falls further with low resistors (design review M4). The tails run at a low gm/ID there and a 300 mV clock never switches them off. The latches then no longer hold a state between clock edges, and the cell acts as a ring that injection-locks near its own self-oscillation. Its range follows that frequency instead of reaching down to the 0.75 GHz that the row asks for.

## Fix

We widened the regenerative pairs from 12 to 24 µm and moved tail width from the data pairs to the regenerative pairs (2.8 and 4.3 µm in place of 3.1 and 4 µm), so alpha falls from 0.75 to 0.61 at tt while the replica and the total tail current stay as they were. The regenerative pair then carries more of the current at a lower density, which raises its gm·R at the hot crossings. The device comments give gm·R at each corner. The node MIM capacitors went from 113 to 60 fF because the wider pair and about 30 fF of wiring now load every latch node. The mi and p inverters were widened to 2 and 4 µm to drive about 10 fF of wire and the switch gate. The cell no longer carries wire loads of its own, since the extraction adds them.

The figures below are for the schematic with lumped wiring: 30 fF on every latch node, 25 fF on ckp and ckn, 12 fF on clkp and clkn and 6 fF on mit, mib, pt and pb. The configuration is a copy of `signoff/cml_div23.toml` whose schematic is the netlist of commit 72f4318 with those capacitors added (the runs used a working tree with the same devices), run as `signoff sim CONFIG divider --corner CORNER --schematic -j 1`.

| Corner | Lowest input | Highest input | Self-oscillation | Power | Swing |
|---|---|---|---|---|---|
| tt | 0.243 GHz | 2.292 GHz | 0.625 GHz | 4.66 mW | 446 mV |
| ss | 0.243 GHz | 1.796 GHz | 0.504 GHz | 3.58 mW | 408 mV |
| ff | 0.243 GHz | 2.527 GHz | none | 6.84 mW | 582 mV |
| ff_hot, 1.71 V | 0.281 GHz | 2.407 GHz | 0.784 GHz | 4.33 mW | 373 mV |
| ff_hot, 1.89 V | 0.243 GHz | 2.407 GHz | 0.752 GHz | 5.56 mW | 432 mV |
| ss_rc_low | 0.255 GHz | 2.407 GHz | 0.749 GHz | 4.54 mW | 378 mV |

A lowest input of 0.243 GHz is the end of the sweep, so that figure is a bound. The power and swing are those at 1 GHz with modulus 2.

At ff the cell holds its state once the input stops, so the testbench sees no self-oscillation. Its measures t1 and t9 then fail and signoff voids the run, although the deck prints the figures above in its log. The configuration now lists those two measures as allowed to fail, so the ff rows are judged. A variant with the old tail widths (alpha 0.74 at tt, same command on a working-tree schematic with lumped wiring) still self-oscillates at ff (0.721 GHz), but at ff_hot it divides only from 0.585 GHz, so we kept the lower alpha.

The drawing was then brought to these sizes, with the regenerative pair as four 6 µm fingers (commit 2b7bb41). On its extracted cell the divider bench (`signoff sim signoff/cml_div23.toml divider --corner CORNER -j 1`) divides from 0.243 GHz at every corner and at both supplies, and its highest input is 1.551 GHz at ss and 2.079 GHz at ff_hot and ss_rc_low. The CML layout note holds the whole table.

The sizing script's design point now holds these sizes, and its corner table reads gm·R of 1.58 at ff_hot and at least 1.68 at the other crossings (doc/runs/cml-sizing-corners.txt). The divider rows of the drawn cell left signoff/pending.

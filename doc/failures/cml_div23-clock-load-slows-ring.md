# CML cell's extracted clock load slows the oscillator at ss

With the redrawn cell's layout key in signoff/pll.toml, the top band at ss fell from 1.309 GHz (schematic cell) to 1.222 GHz, and the model bench's band search at ss missed two targets near 1.2 GHz (band_search_sweep 2, band_search_margin 48.9 mV), from `signoff sim signoff/pll.toml vco --corner ss -j 1` and `... model --corner ss -j 1` on a copy of commit 245c8a3. With no wiring at all the schematic cell gives 1.330 GHz there.

## Cause

The cell's clock inputs hang on the ring's first stage. Behind the coupling capacitors ckp and ckn carried 32 fF each, 21.7 fF of it to vss from the vss shields that ran beside each clock track the length of the cell. clkp and clkn carried the coupling capacitors' bottom plates. That is about 35 fF more on each ring node than the 8 fF the schematic once estimated, which took 6.5 % off the top band at ss.

## Fix

The shields beside the clock tracks were dropped, with one shield left between the two clocks, the clock bias resistors moved beside the coupling capacitors so that no clock wire runs to the replica, and the coupling capacitors went from 17 to 14 µm. Each clock net's load fell to 23 fF. The top band at ss came back to 1.252 GHz, and the band search at ss misses no target, with a margin of 173 mV (same commands on a copy of commit 9ed7176). The figures are in doc/cml_layout.md.

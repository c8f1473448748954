# Extracted CML cell too slow for the divider chain at ss

The drawn CML 2/3 cell carries about 30 fF of extracted wiring on each latch node, against the 3 to 4 fF that the schematic estimated, and 60 fF on each clock net behind its coupling capacitor, against 8 fF. On its own bench the cell still divides from 0.243 to 1.551 GHz at ss, but its self-oscillation falls from 0.640 to 0.533 GHz and its highest input from 1.796 to 1.551 GHz.

With the cell's layout key in signoff/pll.toml (working tree after commit f72781c, `signoff sim` at ss, extracted cell):
- the chain bench divides wrongly in its 1.4 GHz clamp lane, where the cell gives ratios 6 and 8 for 7 and 9, and near the end of its 0.75 GHz lane, so its post-processing finds no run of the ratio sequence and both chain rows go unmeasured,
- the lock bench's forty transistor cycles count one div period wrong, and the rows lock_typical_slips and lock_corners_slips read 6, lock_transistor_counts 1 and model_agreement 99.6 %.

The cause is the extra node capacitance. The cell alone keeps 19 % above 1.3 GHz, but in the chain its swallow path (latches 3 and 4 with the modulus inputs from the TSPC cells) has less time at 1.4 GHz than on the divider bench. Which of its timings fails first has not been analysed yet.

## Fix

Taking MIM off the nodes, as planned here first, would have made the cell weaker at the hot crossings, where it already stopped dividing (doc/failures/cml_div23-hot-low-passives.md). We did three things instead.

- The cell was resized for regeneration at the worst crossing with the extracted wiring counted, and redrawn, with latch 4 beside latch 1's swallow switches and the clocks on the coupling capacitors' top plates.
- The mi and p buffers are 2 and 4 µm inverters placed beside the switches they drive. On the extracted cell at ss, mi now reaches mit in 133 ps at the clamp, against 425 ps before.
- div comes from mop and mon through the DC-coupled cml2cmos_dc (doc/failures/chain-slow-lane-divout.md).

With the cell's layout key in signoff/pll.toml, the chain bench at commit 9876f8e divides every period right in all four lanes at tt, ss and ff, and at four of the five crossings of doc/runs/crossings.txt. At ff -40 °C with high passives its 2.1 GHz clamp lane lies above the cell's top there (1.629 GHz) and gives no figure, while the oscillator's clamp there is 1.547 GHz. The lock bench's rows are met at all three corners, and the model bench's band search reaches every target. The setup of mit before the rise of o at the clamp is still negative at tt and ss (-39.7 and -78.2 ps) and stands in signoff/pending.

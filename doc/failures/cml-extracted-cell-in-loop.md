# Extracted CML cell too slow for the divider chain at ss

The drawn CML 2/3 cell carries about 30 fF of extracted wiring on each latch node, against the 3 to 4 fF that the schematic estimated, and 60 fF on each clock net behind its coupling capacitor, against 8 fF. On its own bench the cell still divides from 0.243 to 1.551 GHz at ss, but its self-oscillation falls from 0.640 to 0.533 GHz and its highest input from 1.796 to 1.551 GHz.

With the cell's layout key in signoff/pll.toml (working tree after commit f72781c, `signoff sim` at ss, extracted cell):
- the chain bench divides wrongly in its 1.4 GHz clamp lane, where the cell gives ratios 6 and 8 for 7 and 9, and near the end of its 0.75 GHz lane, so its post-processing finds no run of the ratio sequence and both chain rows go unmeasured,
- the lock bench's forty transistor cycles count one div period wrong, and the rows lock_typical_slips and lock_corners_slips read 6, lock_transistor_counts 1 and model_agreement 99.6 %.

The cause is the extra node capacitance. The cell alone keeps 19 % above 1.3 GHz, but in the chain its swallow path (latches 3 and 4 with the modulus inputs from the TSPC cells) has less time at 1.4 GHz than on the divider bench. Which of its timings fails first has not been analysed yet.

Fix, not yet made: take about 25 fF of MIM off each latch node so that the extracted cell is as fast as the schematic was, and draw the coupling capacitors so that their plate-edge capacitance does not load the tail gates. Until the chain and lock benches hold on the extracted cell at every corner, signoff/pll.toml simulates the schematic with its wire-load estimates, and the item stands in signoff/pending as cml_layout_in_loop.

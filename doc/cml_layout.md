# CML 2/3 cell layout

The prescaler cell is drawn by `layout/cml_div23.py` with gdstk, and `make layout` writes build/gds/cml_div23.gds. The GDS and its extraction are built in CI and never committed. `doc/plots/cml_div23_layout.png` is written from the GDS by `make layout-plot`.

## Floorplan

- All nfets sit in one row and all pfets in a second, shorter row beside the replica bias. Each row has a channel of horizontal met2 tracks for sources and drains and one for gates, reached by straight met1 stubs. The script assigns the tracks of each channel by the left-edge rule and drops met3 columns where a net crosses between channels or reaches a resistor head or a capacitor plate. It is written for this cell alone.
- The four latches are identical 21 µm slices, so every latch output sees the same wiring. Each differential pair is split into two mirrored halves (ABBA), so both outputs see the same drain area, and the two clocked tails of a latch sit together in the middle of its slice with substrate taps at both ends.
- The load resistors of each latch stand directly above it, with its two node capacitors above them on one vss plate.
- The two coupling capacitors are mirrored about the centre line, and their bottom-plate columns come down symmetrically to the tail gates. ckp and ckn run one track apart, which keeps their mutual capacitance at 3.75 fF.
- The replica's long resistors (XREF, XDT, XDB) run along the bottom edge. The bias resistors XBP and XBN are each drawn as two 20 µm strips in series, since one 40 µm strip does not fit the cell's height.
- vss is the one ground. It taps the substrate and forms the capacitors' bottom plates, and the pfet row has its own nwell taps.

## Figures

The cell measures 108.6 × 56.1 µm, 6093.4 µm², and Magic extracts 571.7 fF of wiring capacitance in all (capacitance only), both from the clean-clone run of .ci/run of commit 31acca7. DRC is clean in the kit's KLayout deck and in Magic's full rules in that run.

The schematic still carries the estimated wire loads of the cell (ideal capacitors), because the loop's benches in signoff/pll.toml still simulate the schematic (see below), and lvs refuses ideal elements, so the lvs item stands open in signoff/pending. On a copy of the schematic with those eleven capacitors taken out, LVS matches the drawn cell with 87 devices and 40 nets, and the planted fault (tests/faults/cml_contact_dropped.patch, one poly contact left out) fails lvs there with one nfet more and five unmatched nets in the layout (`signoff run signoff/cml_div23.toml --only faults` on the working tree after commit f72781c with the wire loads taken out).

The extracted node capacitance is far above the estimates that the schematic carried before the cell was drawn:

| Nets | Extracted, fF | Estimate, fF |
|---|---|---|
| ckp, ckn | 59.9, 61.1 | 8 |
| op, on | 32.8, 31.4 | 4 |
| q1p, q1n | 30.4, 28.8 | 3 |
| mop, mon | 28.0, 29.0 | 4 |
| sp, sn | 37.9, 34.8 | 3 |
| vbias | 45.6 | 5 |

About 25 fF of each clock net is the edge capacitance between the coupling capacitor's plates, in parallel with the capacitor itself, and 11.5 fF is the met3 bottom plate over the substrate. About 5.5 fF of each latch node is Magic's fringe around the MIM capacitor, which the kit's capacitor model may already hold in part.

## Against the schematic and the sizing method

Divider bench, 300 mV differential through 50 Ω, both moduli, loaded by its converters. The extracted figures come from `signoff sim signoff/cml_div23.toml divider` at each corner on the working tree after commit f72781c, and the run of commit 31acca7 printed the same, and the schematic's come from the clean-clone run of commit db8bca6. signoff still marks these rows as met on the schematic, because the bench's bias block, converters and diode loads are not drawn, so they stand in signoff/pending. The lowest input of 0.243 GHz is the sweep's lowest point.

| Corner | Lowest input, schematic / extracted | Highest input, schematic / extracted | Self-oscillation, schematic / extracted |
|---|---|---|---|
| tt | 0.310 / 0.255 GHz | 2.527 / 2.079 GHz | 0.847 / 0.699 GHz |
| ss | 0.295 / 0.243 GHz | 1.796 / 1.551 GHz | 0.640 / 0.533 GHz |
| ff | 0.243 / 0.243 GHz | 3.225 / 2.653 GHz | 0.858 / 0.702 GHz |

The sizing script (`make sizing`) puts 161.4 fF on each latch node (48.2 fF of devices and 113.2 fF of MIM) and predicts a self-oscillation of 0.900 GHz and a locking range of 0.518 to 3.815 GHz of input. With about 30 fF of extracted wiring in place of the 3 to 4 fF estimate, the same relation gives 0.900 × 165 / 192 = 0.77 GHz, a drop of 14 %. The extracted cell drops by 16.7 to 18.2 % against the schematic, so the extra capacitance accounts for most of it, and the rest is probably the larger clock-net load, which lowers the swing at the tail gates. The whole range moves down with the self-oscillation, as the method expects, and the highest input at ss keeps 19 % above the row's 1.3 GHz.

The divider rows hold with margin on the extracted cell alone. The chain needs the speed back (see below).

## In the loop

The extracted cell is not yet in the loop's benches. At ss the chain bench on the extracted cell (`signoff sim signoff/pll.toml chain --corner ss` with the cell's layout key, working tree after commit f72781c) divides wrongly in two of its four lanes. In the 1.4 GHz clamp lane the cell gives ratios 6 and 8 where 7 and 9 are asked, so it no longer swallows a cycle at that input, and the 0.75 GHz lane goes wrong near the end of its sequence. The cell alone still divides to 1.55 GHz at ss on the divider bench, so the timing of the modulus inputs in the chain is the likelier cause. That has not been analysed yet. The cell's nodes are to be made faster (about 25 fF less MIM on each latch node) and the chain rerun before the layout key goes into signoff/pll.toml.

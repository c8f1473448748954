# CML 2/3 cell layout

The prescaler cell is drawn by `layout/cml_div23.py` with gdstk, and `make layout` writes build/gds/cml_div23.gds. The GDS and its extraction are built in CI and never committed. `doc/plots/cml_div23_layout.png` is written from the GDS by `make layout-plot`.

## Floorplan

- All nfets sit in one row, and the replica's pfets in a second, shorter row at the right end. Each row has a channel of horizontal met2 tracks for sources and drains and one for gates, reached by straight met1 stubs. The script gives each channel a plan of fixed tracks for the output pairs, the supplies and the clocks, fills the remaining tracks by the left-edge rule, and drops met3 columns where a net crosses between channels or reaches a resistor head or a capacitor plate. It is written for this cell alone.
- The four latches have identical 18 µm bodies, placed as latch 2, latch 1, latch 4 and latch 3 from the left. Latch 4 then sits beside the swallow switches of latch 1, and latch 3 beside latch 4. The devices that belong to one latch only (S1A to S1C, W3A/W3B, W4A/W4B) follow its body, and every slice is at least 21 µm wide.
- Each differential pair is split into two mirrored halves (ABBA), so both outputs see the same drain area, and the two clocked tails of a latch sit together in the middle of its body with substrate taps at both ends. The regenerative pair is 20 µm per device, as four 5 µm fingers.
- The mi and p buffers stand directly after the switches they drive. Their nfets are in the n row and their pfets in a small nwell island of the n row with its own tap.
- Every output pair runs on two adjacent tracks between two quiet ones: vss and vdd in the source and drain channel, vss shields in the gate channel. Both sides of a pair then see the same neighbours.
- The coupling capacitors carry ckp and ckn on their top plates (met4), and clkp and clkn on their bottom plates, so the bottom plate's substrate capacitance loads the clock source. They are mirrored about the centre line, between latch 1 and latch 4, and their columns come down 2.8 µm apart to the outer tracks of the gate channel. There each clock runs between two vss shields, one track away on both sides. ckn takes the inner track, because its extra gate (XS1C) matches the longer stubs of ckp.
- The load resistors of each latch stand directly above it, with its two node capacitors above them on one vss plate, centred over the latch body.
- The replica's long resistors (XREF, XDT, XDB) run along the bottom edge, shifted so that the vrep head meets a tap of latch 2 and the vref heads lie beside the p buffer rather than under latch 4. The bias resistors XBP and XBN are each drawn as two 20 µm strips in series, since one 40 µm strip does not fit the cell's height.
- vss is the one ground. It taps the substrate and forms the capacitors' bottom plates, and the pfet row and both buffer islands have their own nwell taps.

The sizes are constants at the top of the latch section (DATA_W, REGEN_W, the tails, the switches, BUFFER_N and BUFFER_P) and NODE_CAP for the node capacitors, and the schematic carries the same values.

## Figures

All figures in this section come from extracted layout (Magic, capacitance only) of commit af8c4af, and the schematic has no estimated wire loads any more. `signoff run signoff/cml_div23.toml --only drc,lvs,pex` gives zero DRC errors in the kit's KLayout deck and in Magic's full rules, and LVS matches with 76 devices, 40 nets and 11 ports. The cell measures 121.9 × 63.4 µm (7729.3 µm²) and holds 644.4 fF of wiring capacitance in all (cml_div23.wiring_fF). The earlier figure of 87 devices counted the eleven wire-load capacitors that the schematic carried then. The lvs and faults checks now fail only on their rows in signoff/pending, which have nothing left to hold. The planted fault (tests/faults/cml_contact_dropped.patch, the first poly contact of the n row left out) fails lvs with one nfet and one net more in the layout (`signoff run signoff/cml_div23.toml --only faults`, commit 2a9ee41).

Each net's figure below is the sum of every extracted capacitor on that net, to ground and to other nets, read from build/signoff/cml_div23/netlists/cml_div23.spice. The column for the previous drawing comes from the same command on commit 4e8b1a4, which has the same layout as commit 31acca7.

| Net | Previous drawing, fF | This drawing, fF | Of which to ckp / ckn, fF |
|---|---|---|---|
| op, on | 32.8, 31.4 | 47.6, 48.5 | 0.16 / 0.38, 0.16 / 0.33 |
| q1p, q1n | 30.4, 28.8 | 37.1, 36.0 | 0.66 / 0.12, 0.65 / 0.12 |
| mop, mon | 28.0, 29.0 | 42.2, 40.9 | 0.34 / 0.19, 0.13 / 0.18 |
| sp, sn | 37.9, 34.8 | 33.8, 32.7 | 0.15 / 0.63, 0.11 / 0.57 |
| ckp, ckn | 59.9, 61.1 | 57.6, 57.0 | 3.15 between them |
| mit, pt | 19.4, 17.9 | 8.8, 8.6 | |

In the previous drawing the clock coupled into op by 4.23 fF (ckp) and 4.49 fF (ckn), but into on by 4.30 and 0.34 fF. Now no latch output couples to either clock by more than 0.66 fF, and the two sides of each pair differ by 1.3 fF at most. On q1p, mop and sp that remainder is the extra drain on that side (XS1A, XW3B, XW4B) and its wire. The 0.95 fF by which on exceeds op has not been traced.

Of ckp's 57.6 fF, 25.4 fF lies between the plates of its own coupling capacitor and does not load the clock, 3.15 fF is to ckn and 21.8 fF to vss. clkp carries the same 25.4 fF and 6.5 fF to vss, mostly the bottom plate over the substrate. In the previous drawing the clock columns ran 1.8 µm apart and the tracks one track apart with no shields, which put 3.75 fF between ckp and ckn. The latch outputs grew by 5 to 16 fF, mostly from the 20 µm regenerative pairs (three drain columns per output instead of two) and the vss shields beside every pair.

## Divider bench on this drawing

Divider bench, 300 mV differential through 50 Ω, both moduli, with the cell extracted from commit af8c4af and the bias block and both converters as schematics. Each corner was run alone on commit 2a9ee41 (the same drawing) with `signoff sim signoff/cml_div23.toml divider --corner CORNER -j 1`. A run at one corner also repeats the bench at 1.89 V for the high-supply rows, and ff_hot was run once more with `--at vdd=1.89`, which printed the same figures. signoff judges these rows on the schematics of the undrawn bias block and converters, so the runs are not a sign-off. The lowest input of 0.243 GHz is the sweep's lowest point.

| Corner | Supply, V | Lowest input, GHz | Highest input, GHz | Self-oscillation, GHz | Power, mW | Swing, mV |
|---|---|---|---|---|---|---|
| tt | 1.80 | 0.243 | 1.796 | 0.539 | 4.62 | 389 |
| tt | 1.89 | 0.243 | 1.796 | 0.533 | 5.19 | 414 |
| ss | 1.71 | 0.243 | 1.340 | 0.435 | 3.54 | 335 |
| ss | 1.89 | 0.243 | 1.340 | 0.432 | 4.46 | 385 |
| ff | 1.89 | 0.243 | 2.183 | 0.491 | 6.32 | 467 |
| ff_hot | 1.71 | 0.458 | 1.886 | 0.671 | 4.32 | 327 |
| ff_hot | 1.89 | 0.359 | 1.886 | 0.661 | 5.54 | 383 |
| ss_rc_low | 1.71 | 0.416 | 1.886 | 0.645 | 4.49 | 330 |
| ss_rc_low | 1.89 | 0.377 | 1.886 | 0.647 | 5.67 | 379 |

Every figure meets its row's limit in these runs, including the hot corners with low passives, where the previous drawing did not divide at ff_hot and started at 0.784 GHz at ss_rc_low (as recorded in signoff/pending). The highest input at ss is now 1.340 GHz, 3 % above the row's 1.3 GHz, against 1.551 GHz before, and the self-oscillation at tt fell from 0.699 to 0.539 GHz. The wider regenerative pair and the added wiring load every latch node while the node MIM stays at 7.5 µm, which is the likely cause, but no run has separated the two. The node capacitance is still to be resized on the schematic, and that sets the margin at ss.

## Against the schematic and the sizing method

This section and the next are of the previous drawing (commit 31acca7) and have not been rerun on this one.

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

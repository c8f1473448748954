# CML 2/3 cell layout

The prescaler cell is drawn by `layout/cml_div23.py` with gdstk, and `make layout` writes build/gds/cml_div23.gds. The GDS and its extraction are built in CI and never committed. `doc/plots/cml_div23_layout.png` is written from the GDS by `make layout-plot`.

## Floorplan

- All nfets sit in one row, and the replica's pfets in a second, shorter row at the right end. Each row has a channel of horizontal met2 tracks for sources and drains and one for gates, reached by straight met1 stubs. The script gives each channel a plan of fixed tracks for the output pairs, the supplies and the clocks, fills the remaining tracks by the left-edge rule, and drops met3 columns where a net crosses between channels or reaches a resistor head or a capacitor plate. It is written for this cell alone.
- The four latches have identical 18 µm bodies, placed as latch 2, latch 1, latch 4 and latch 3 from the left. Latch 4 then sits beside the swallow switches of latch 1, and latch 3 beside latch 4. The devices that belong to one latch only (S1A to S1C, W3A/W3B, W4A/W4B) follow its body, and every slice is at least 21 µm wide.
- Each differential pair is split into two mirrored halves (ABBA), so both outputs see the same drain area, and the two clocked tails of a latch sit together in the middle of its body with substrate taps at both ends. The regenerative pair is 24 µm per device, as four 6 µm fingers.
- The mi and p buffers stand directly after the switches they drive. Their nfets are in the n row and their pfets in a small nwell island of the n row with its own tap.
- Every output pair runs on two adjacent tracks between two quiet ones: vss and vdd in the source and drain channel, vss shields in the gate channel. Both sides of a pair then see the same neighbours.
- The coupling capacitors carry ckp and ckn on their top plates (met4), and clkp and clkn on their bottom plates, so the bottom plate's substrate capacitance loads the clock source. They are mirrored about the centre line, between latch 1 and latch 4, and their columns come down 2.8 µm apart to the outer tracks of the gate channel. There each clock runs between two vss shields, one track away on both sides. ckn takes the inner track, because its extra gate (XS1C) matches the longer stubs of ckp.
- The load resistors of each latch stand directly above it, with its two node capacitors above them on one vss plate, centred over the latch body.
- The replica's long resistors (XREF, XDT, XDB) run along the bottom edge, shifted so that the vrep head meets a tap of latch 2 and the vref heads lie beside the p buffer rather than under latch 4. The bias resistors XBP and XBN are each drawn as two 20 µm strips in series, since one 40 µm strip does not fit the cell's height.
- vss is the one ground. It taps the substrate and forms the capacitors' bottom plates, and the pfet row and both buffer islands have their own nwell taps.

The sizes are constants at the top of the latch section (DATA_W, REGEN_W, the tails, the switches, BUFFER_N and BUFFER_P) and NODE_CAP for the node capacitors, and the schematic carries the same values.

## Figures

All figures in this section come from extracted layout (Magic, capacitance only) of commit 2b7bb41, with 24 µm regenerative pairs, tails of 2.8 and 4.3 µm, 5.5 µm node MIM capacitors (60 fF) and buffers of 2 µm n and 4 µm p. `signoff run signoff/cml_div23.toml --only drc,lvs,pex` gives zero DRC errors in the kit's KLayout deck and in Magic's full rules, and LVS matches with 76 devices, 40 nets and 11 ports. The cell measures 121.0 × 62.0 µm (7498.4 µm²) and holds 626.9 fF of wiring capacitance in all (cml_div23.wiring_fF). The lvs and faults checks fail only on their rows in signoff/pending, which have nothing left to hold. The planted fault (tests/faults/cml_contact_dropped.patch, the first poly contact of the n row left out) applies to this drawing unchanged and fails lvs with one nfet and one net more in the layout (`signoff run signoff/cml_div23.toml --only faults` on commit 2b7bb41, with only the plot regenerated in the working tree).

Each net's figure below is the sum of every extracted capacitor on that net, to ground and to other nets, read from build/signoff/cml_div23/netlists/cml_div23.spice. The column for the earlier drawing (20 µm regenerative pairs, 7.5 µm node MIM) comes from the same command on commit af8c4af.

| Net | Earlier drawing, fF | This drawing, fF | Of which to ckp / ckn, fF |
|---|---|---|---|
| op, on | 47.6, 48.5 | 45.2, 46.3 | 0.16 / 0.38, 0.16 / 0.32 |
| q1p, q1n | 37.1, 36.0 | 35.0, 34.0 | 0.59 / 0.10, 0.53 / 0.12 |
| mop, mon | 42.2, 40.9 | 39.8, 38.5 | 0.39 / 0.24, 0.12 / 0.15 |
| sp, sn | 33.8, 32.7 | 30.9, 30.6 | 0.13 / 0.50, 0.13 / 0.52 |
| ckp, ckn | 57.6, 57.0 | 57.4, 56.6 | 3.10 between them |
| mit, pt | 8.8, 8.6 | 8.8, 8.6 | |

No latch output couples to either clock by more than 0.59 fF, and the two sides of each pair differ by 1.3 fF at most. On q1p, mop and sp that remainder is the extra drain on that side (XS1A, XW3B, XW4B) and its wire. The 1.1 fF by which on exceeds op has not been traced. The latch nodes carry 2 to 3 fF less wiring than in the earlier drawing. The smaller node plates are the likely cause, since the wider fingers add no drain column, but no run has separated the two.

Of ckp's 57.4 fF, 25.4 fF lies between the plates of its own coupling capacitor and does not load the clock, 3.10 fF is to ckn and 21.7 fF to vss. clkp carries the same 25.4 fF and 6.5 fF to vss, mostly the bottom plate over the substrate.

The x placement of every device is set by finger counts, not widths, so the replica strip along the bottom edge keeps its place. The vrep head still meets the right tap of latch 2, and both vref heads lie below the p buffer, clear of latch 4.

## Divider bench on this drawing

Divider bench, 300 mV differential through 50 Ω, both moduli, with the cell extracted from commit 2b7bb41 and the bias block and both converters as schematics. Each corner was run with `signoff sim signoff/cml_div23.toml divider --corner CORNER -j 1` on a copy of commit 2b7bb41, three or two commands at a time on the shared machine. A run at one corner also repeats the bench at 1.89 V, and at ff, whose corner is already at 1.89 V, both runs printed the same figures. signoff judges these rows on the schematics of the undrawn bias block and converters, so the runs are not a sign-off.

| Corner | Supply, V | Lowest input, GHz | Highest input, GHz | Self-oscillation, GHz | Power, mW | Swing, mV |
|---|---|---|---|---|---|---|
| tt | 1.80 | 0.243 | 1.980 | 0.524 | 4.66 | 432 |
| tt | 1.89 | 0.243 | 1.980 | 0.513 | 5.23 | 459 |
| ss | 1.71 | 0.243 | 1.551 | 0.435 | 3.57 | 385 |
| ss | 1.89 | 0.243 | 1.551 | 0.424 | 4.50 | 437 |
| ff | 1.89 | 0.243 | 2.183 | none | 6.84 | 567 |
| ff_hot | 1.71 | 0.243 | 2.079 | 0.647 | 4.33 | 365 |
| ff_hot | 1.89 | 0.243 | 2.079 | 0.624 | 5.55 | 423 |
| ss_rc_low | 1.71 | 0.243 | 2.079 | 0.633 | 4.53 | 370 |
| ss_rc_low | 1.89 | 0.243 | 2.079 | 0.624 | 5.72 | 420 |

The sweep steps 5 % on a grid from 1 GHz, so every figure is a grid point. The lowest input of 0.243 GHz is the sweep's lowest point and therefore a bound, and the highest input at ss lies between 1.551 and 1.629 GHz. At ff the cell holds its state once the input stops, so the self-oscillation measures t1 and t9 fail, which the configuration allows, and there is no figure.

Every figure meets its row's limit. The cell now divides from the bottom of the sweep at both hot corners with low passives, where the earlier drawing started at 0.458 GHz (ff_hot) and 0.416 GHz (ss_rc_low) at 1.71 V. The highest input at ss rose from 1.340 to 1.551 GHz, 14 % above the oscillator's clamp at ss (1.357 GHz in the datasheet). The node MIM was therefore left at 5.5 µm.

| Corner | Command user + system, s | Run at the corner, s | Run at 1.89 V, s |
|---|---|---|---|
| tt | 309.4 + 2.8 | 160 | 152 |
| ss | 289.8 + 2.4 | 138 | 154 |
| ff | 384.8 + 3.0 | 195 | 192 |
| ff_hot | 320.5 + 2.7 | 169 | 154 |
| ss_rc_low | 321.2 + 2.5 | 166 | 157 |

Command times are from `/usr/bin/time`, and each run's time is from the start of the command or the end of the run before it to the last write of its log. The six configured runs (tt, ss, ff, ff_hot at both supplies, ss_rc_low) take 982 s, about 16.4 CPU minutes, against 566 s for the earlier drawing, because the cell now divides at ff_hot and the bench runs its whole sweep there.

## Against the schematic and the sizing method

This section and the next are of the first drawing (commit 31acca7) and have not been rerun on this one.

Divider bench, 300 mV differential through 50 Ω, both moduli, loaded by its converters. The extracted figures come from `signoff sim signoff/cml_div23.toml divider` at each corner on the working tree after commit f72781c, and the run of commit 31acca7 printed the same, and the schematic's come from the clean-clone run of commit db8bca6. signoff still marks these rows as met on the schematic, because the bench's bias block, converters and diode loads are not drawn, so they stand in signoff/pending. The lowest input of 0.243 GHz is the sweep's lowest point.

| Corner | Lowest input, schematic / extracted | Highest input, schematic / extracted | Self-oscillation, schematic / extracted |
|---|---|---|---|
| tt | 0.310 / 0.255 GHz | 2.527 / 2.079 GHz | 0.847 / 0.699 GHz |
| ss | 0.295 / 0.243 GHz | 1.796 / 1.551 GHz | 0.640 / 0.533 GHz |
| ff | 0.243 / 0.243 GHz | 3.225 / 2.653 GHz | 0.858 / 0.702 GHz |

The sizing script (`make sizing`) puts 161.4 fF on each latch node (48.2 fF of devices and 113.2 fF of MIM) and predicts a self-oscillation of 0.900 GHz and a locking range of 0.518 to 3.815 GHz of input. With about 30 fF of extracted wiring in place of the 3 to 4 fF estimate, the same relation gives 0.900 × 165 / 192 = 0.77 GHz, a drop of 14 %. The extracted cell drops by 16.7 to 18.2 % against the schematic, so the extra capacitance accounts for most of it, and the rest is probably the larger clock-net load, which lowers the swing at the tail gates. The whole range moves down with the self-oscillation, as the method expects, and the highest input at ss keeps 19 % above the row's 1.3 GHz.

The divider rows hold with margin on the extracted cell alone. The chain needs the speed back (see below).

## In the loop

The extracted cell is not yet in the loop's benches. At ss the chain bench on the extracted cell (`signoff sim signoff/pll.toml chain --corner ss` with the cell's layout key, working tree after commit f72781c) divides wrongly in two of its four lanes. In the 1.4 GHz clamp lane the cell gives ratios 6 and 8 where 7 and 9 are asked, so it no longer swallows a cycle at that input, and the 0.75 GHz lane goes wrong near the end of its sequence. The cell alone still divides to 1.55 GHz at ss on the divider bench, so the timing of the modulus inputs in the chain is the likelier cause. That has not been analysed yet. The node MIM has since gone from 113 to 60 fF (commit 2b7bb41), but the chain bench has not been rerun on the extracted cell, so the layout key stays out of signoff/pll.toml.

# CML 2/3 cell layout

The prescaler cell is drawn by `layout/cml_div23.py` with gdstk, and `make layout` writes build/gds/cml_div23.gds. The GDS and its extraction are built in CI and never committed. `doc/plots/cml_div23_layout.png` is written from the GDS by `make layout-plot`.

## Floorplan

- All nfets sit in one row, and the replica's pfets in a second, shorter row at the right end. Each row has a channel of horizontal met2 tracks for sources and drains and one for gates, reached by straight met1 stubs. The script gives each channel a plan of fixed tracks for the output pairs, the supplies and the clocks, fills the remaining tracks by the left-edge rule, and drops met3 columns where a net crosses between channels or reaches a resistor head or a capacitor plate. It is written for this cell alone.
- The four latches have identical 18 µm bodies, placed as latch 2, latch 1, latch 4 and latch 3 from the left. Latch 4 then sits beside the swallow switches of latch 1, and latch 3 beside latch 4. The devices that belong to one latch only (S1A to S1C, W3A/W3B, W4A/W4B) follow its body, and every slice is at least 21 µm wide.
- Each differential pair is split into two mirrored halves (ABBA), so both outputs see the same drain area, and the two clocked tails of a latch sit together in the middle of its body with substrate taps at both ends. The regenerative pair is 24 µm per device, as four 6 µm fingers.
- The mi and p buffers stand directly after the switches they drive. Their nfets are in the n row and their pfets in a small nwell island of the n row with its own tap.
- Every output pair runs on two adjacent tracks between two quiet ones: vss and vdd in the source and drain channel, vss shields in the gate channel. Both sides of a pair then see the same neighbours.
- The coupling capacitors (14 µm square) carry ckp and ckn on their top plates (met4), and clkp and clkn on their bottom plates, so the bottom plate's substrate capacitance loads the clock source. They are mirrored about the centre line, between latch 1 and latch 4, and their columns come down 2.8 µm apart to the outer tracks of the gate channel. There the two clocks keep two empty tracks to every neighbour and have one vss shield between them. ckn takes the inner track, because its extra gate (XS1C) matches the longer stubs of ckp.
- The clock bias resistors XBP and XBN lie across the top edge above the coupling capacitors, each as two 20 µm strips in series joined at the far end. The clock head sits on the clock's own column, and the two vbias heads are joined by a met2 line along the top edge to the vbias capacitor. The clock tracks then end at the last tail, and no clock wire runs to the replica at the right.
- The load resistors of each latch stand directly above it, with its two node capacitors above them on one vss plate, centred over the latch body.
- The replica's long resistors (XREF, XDT, XDB) run along the bottom edge, shifted so that the vrep head meets a tap of latch 2 and the vref heads lie beside the p buffer rather than under latch 4.
- Every high_po resistor head has its licon slots between the end of the resistor marker and 0.08 µm inside the end of the poly, at both ends of the strip. The implants' NPC, 0.095 µm around the poly, then encloses each slot by 0.175 µm.
- vss is the one ground. It taps the substrate and forms the capacitors' bottom plates, and the pfet row and both buffer islands have their own nwell taps.

The sizes are constants at the top of the latch section (DATA_W, REGEN_W, the tails, the switches, BUFFER_N and BUFFER_P) and NODE_CAP for the node capacitors, and the schematic carries the same values.

## Figures

All figures in this section come from extracted layout (Magic, capacitance only) of commit eadf5a4, with 24 µm regenerative pairs, tails of 2.8 and 4.3 µm, 5.5 µm node MIM capacitors (60 fF), 14 µm coupling capacitors (403 fF) and buffers of 2 µm n and 4 µm p. `signoff run signoff/cml_div23.toml --only drc,lvs,pex` gives zero DRC errors in the kit's KLayout deck that signoff runs (sky130A_mr.drc) and in Magic's full rules, and LVS matches with 76 devices and 11 ports. The cell measures 121.0 × 61.8 µm (7477.2 µm²) and holds 583.2 fF of wiring capacitance in all (cml_div23.wiring_fF). The planted fault (tests/faults/cml_contact_dropped.patch, the first poly contact of the n row left out) applies to this drawing unchanged and fails lvs with one nfet and one net more in the layout (`signoff run signoff/cml_div23.toml --only faults` on commit eadf5a4).

Each net's figure below is the sum of every extracted capacitor on that net, to ground and to other nets, read from build/signoff/cml_div23/netlists/cml_div23.spice. The column for the previous drawing (17 µm coupling capacitors, a vss shield beside each clock track, clock bias resistors at the right edge) comes from the same command on commit 245c8a3, whose cell is that of commit 2b7bb41. That drawing measured 121.0 × 62.0 µm (7498.4 µm²) with 626.9 fF of wiring.

| Net | Previous drawing, fF | This drawing, fF | Of which to ckp / ckn, fF |
|---|---|---|---|
| op, on | 45.2, 46.3 | 45.2, 46.3 | 0.16 / 0.38, 0.16 / 0.32 |
| q1p, q1n | 35.0, 34.0 | 35.0, 34.0 | 0.59 / 0.10, 0.53 / 0.12 |
| mop, mon | 39.8, 38.5 | 39.8, 38.5 | 0.39 / 0.23, 0.12 / 0.15 |
| sp, sn | 30.9, 30.6 | 30.9, 30.6 | 0.13 / 0.50, 0.13 / 0.51 |
| mit, pt | 8.8, 8.6 | 8.8, 8.6 | 0.00 / 0.00, 0.00 / 0.01 |

The latch nodes are unchanged to 0.1 fF. No latch output couples to either clock by more than 0.59 fF, and the two sides of each pair differ by 1.3 fF at most. On q1p, mop and sp that remainder is the extra drain on that side (XS1A, XW3B, XW4B) and its wire. The 1.1 fF by which on exceeds op has not been traced.

The clock nets are split below. The capacitance between the plates of a net's own coupling capacitor does not load the clock and is left out of the last column.

| Net | Own coupling capacitor, fF | To vss, fF | To vbias, fF | To the other clock, fF | To all other nets, fF | Load, previous / this drawing, fF |
|---|---|---|---|---|---|---|
| ckp | 18.06 | 15.98 | 0.19 | 3.00 | 3.60 | 32.05 / 22.77 |
| ckn | 18.06 | 15.73 | 0.22 | 3.00 | 3.49 | 31.28 / 22.45 |
| clkp | 18.06 | 4.58 | 0.00 | 0.00 | 0.02 | 6.73 / 4.61 |
| clkn | 18.06 | 4.61 | 0.07 | 0.00 | 0.02 | 6.74 / 4.71 |

In the previous drawing ckp had 21.65 fF to vss, 2.49 fF to vbias and 3.10 fF to ckn, and ckn 20.43, 1.28 and 3.10 fF. clkp and clkn had 6.5 fF to vss, mostly the bottom plate over the substrate, and 25.37 fF between their own plates. The two clock paths now differ by 0.3 fF on ckp and ckn and 0.1 fF on clkp and clkn.

We tried three other arrangements of the clock wiring with the same command on working trees, and each was dropped. The first two were run after commit 26fa77f with the resistors already moved but their vbias line still dropping as a met3 column between the clock columns, so their figures compare only roughly.

- Without the shield between the clocks (four empty tracks), ckp had 13.3 fF to vss but 3.5 fF to ckn. Because ckp and ckn swing in opposition, that coupling counts about twice, so the load does not fall.
- Clock tracks on met4 instead of met2 gave 13.7 fF to vss and 4.0 fF to ckn, no better for the same reason.
- On this drawing with the clock columns 5.2 or 6.8 µm apart instead of 2.8 µm, the coupling into q1p rose to 0.70 and 0.79 fF, and sp and sn drifted apart (0.54 and 0.69 fF, then 0.59 and 0.78 fF).

The x placement of every device is set by finger counts, not widths, so the replica strip along the bottom edge keeps its place. The vrep head still meets the right tap of latch 2, and both vref heads lie below the p buffer, clear of latch 4.

## Poly contacts and NPC

The deck that signoff runs checks NPC only inside the SRAM core. `make poly-contacts`, and a test of `make test`, run the kit's other KLayout deck, sky130A.lydrc, with its front-end rules on (tools/poly_contacts.py) and judge ten of its rules: licon.8, licon.8a, licon.13, licon.14, licon.15, licon.18, npc.1, npc.2, npc.4 and rpm.5. On the present drawing each has 0 items. The broken case tests/cases/broken/resistor_head_slot_at_poly_end.patch, which moves every far head slot 0.08 µm out to the end of the poly, gives 19 items of licon.15 and 24 of licon.8, and the test requires those counts. The extracted netlist of the present drawing (`signoff extract signoff/cml_div23.toml cml_div23` and the pex netlist of `signoff run signoff/cml_div23.toml --only pex`) is byte for byte that of commit 38f7913, so no simulated figure of this document or the README changes with it.

The same run of sky130A.lydrc prints items of three rules that the check does not judge, because on this cell they do not mark a broken rule:
- licon.7 (tap enclosure of licon), 48 items: all 48 resistor head slots, none of which lies on tap. The deck's rule finds a licon's opposite edges by a width of 0.17 µm, which no 0.19 × 2.0 µm slot has.
- m3.3ab and m4.5ab (spacing beside metal wider than 3 µm), 10 and 13 items: every item is a pair of edges on one line, where the deck's wide and narrow parts of one met3 or met4 shape meet, at zero distance.

## Divider bench on this drawing

Divider bench, 300 mV differential through 50 Ω, both moduli, with the cell extracted from commit eadf5a4 and the bias block and both converters as schematics. Each corner was run with `signoff sim signoff/cml_div23.toml divider --corner CORNER -j 1` on a copy of commit 9ed7176 (the same cell), up to three commands at a time on the shared machine, and with `--out build/signoff/cml_div23.sim.divider.CORNER` where two ran together. A run at one corner also repeats the bench at 1.89 V. The configuration lists the cell alone, so signoff judges these rows on the extracted cell, and the bias block and converters come from the deck's own netlist. The div converter was still the AC-coupled cml2cmos in these runs. The highest input of the previous drawing (commit 2b7bb41, same command) is given for comparison.

| Corner | Supply, V | Lowest input, GHz | Highest input, GHz | Previous drawing, GHz | Self-oscillation, GHz | Power, mW | Swing, mV |
|---|---|---|---|---|---|---|---|
| tt | 1.80 | 0.243 | 1.980 | 1.980 | 0.525 | 4.65 | 429 |
| tt | 1.89 | 0.243 | 1.980 | 1.980 | 0.513 | 5.22 | 456 |
| ss | 1.71 | 0.243 | 1.551 | 1.551 | 0.435 | 3.57 | 383 |
| ss | 1.89 | 0.243 | 1.551 | 1.551 | 0.424 | 4.49 | 435 |
| ff_hot | 1.71 | 0.243 | 1.980 | 2.079 | 0.647 | 4.32 | 361 |
| ff_hot | 1.89 | 0.243 | 2.079 | 2.079 | 0.624 | 5.55 | 420 |
| ss_rc_low | 1.71 | 0.243 | 1.980 | 2.079 | 0.633 | 4.53 | 367 |
| ss_rc_low | 1.89 | 0.243 | 2.079 | 2.079 | 0.624 | 5.71 | 418 |
| ff | 1.89 | 0.243 | 2.079 | 2.183 | none | 6.83 | 563 |

The sweep steps 5 % on a grid from 1 GHz, so every figure is a grid point. The lowest input of 0.243 GHz is the sweep's lowest point and therefore a bound, and the highest input at ss lies between 1.551 and 1.629 GHz. The ff corner is already at 1.89 V, so both of its runs printed the same figures. There the cell holds its state once the input stops, so the self-oscillation measures t1 and t9 fail, which the configuration allows, and there is no figure.

Every figure meets its row's limit. At ss the highest input is unchanged at 1.551 GHz, 19 % above the oscillator's clamp at ss on this drawing (1.299 GHz, see below). At 1.71 V with ff_hot and with ss_rc_low it fell by one grid step, from 2.079 to 1.980 GHz, and at ff from 2.183 to 2.079 GHz. All three corners take the low MIM capacitance, and the smaller coupling capacitor then likely passes less of the clock to the tail gates, but no run has separated that from the rest of the change. The self-oscillation, power and swing moved by 1.1 % at most.

| Corner | Command user + system, s | Run at the corner, s | Run at 1.89 V, s |
|---|---|---|---|
| tt | 255.6 + 1.9 | 128 | 128 |
| ss | 238.2 + 1.9 | | |
| ff_hot | 240.7 + 2.0 | 125 | 116 |
| ss_rc_low | 232.6 + 2.0 | 123 | 110 |
| ff | 283.8 + 2.1 | 143 | 141 |

Command times are from `/usr/bin/time`, and each run's time is from the start of the command or the end of the run before it to the last write of its log. The ss logs were overwritten by the ss_rc_low run in the same output folder, so its runs have no separate times.

Since commit 2167f34 each point judges 24 input cycles instead of 48, after the same 16 settling cycles, and steps at most 1/25 of an input period instead of 1/50. That takes 41 to 58 % of the CPU of commit a05cc18 at every corner of both configurations, with the same lowest and highest inputs and self-oscillation (doc/runs/cut-divvco.txt).

## Against the schematic and the sizing method

The extracted cell is compared below with its schematic, which carries no wiring, and with the sizing method. Each row is the divider bench at 1.71 V (1.80 V at tt, 1.89 V at ff), 300 mV differential through 50 Ω, with the div converter now the DC-coupled cml2cmos_dc.

- Extracted, corners: `signoff sim signoff/pll.toml divider --corner C -j 1` at commit 9876f8e.
- Extracted, crossings: `make crossings` at the same commit (doc/runs/crossings.txt).
- Schematic: `signoff sim signoff/cml_div23.toml divider --corner C -j 1 --schematic` at commit 0e42f4c.
- Method: `make sizing` on the same schematic (doc/runs/cml-sizing-corners.txt), with 30 fF of wiring on each node, modulus 2.

| Corner | Lowest input, extracted / schematic / method | Highest input, extracted / schematic / method | Self-oscillation, extracted / schematic / method | gm·R |
|---|---|---|---|---|
| tt | 0.243 / 0.243 / 0.302 GHz | 1.980 / 2.925 / 3.219 GHz | 0.524 / 0.752 / 0.690 GHz | 2.07 |
| ss | 0.243 / 0.243 / 0.273 GHz | 1.551 / 2.183 / 2.464 GHz | 0.435 / 0.615 / 0.555 GHz | 1.81 |
| ff | 0.243 / 0.243 / 0.058 GHz | 2.183 / 3.225 / 3.119 GHz | none / 0.341 / 0.646 GHz | 2.98 |
| ff 125 °C 1.71 V, low passives | 0.243 / 0.295 / 0.372 GHz | 2.079 / 3.072 / 3.315 GHz | 0.647 / 0.942 / 0.780 GHz | 1.58 |
| ff 125 °C 1.89 V, low passives | 0.243 / 0.255 / 0.460 GHz | 2.079 / 3.072 / 3.201 GHz | 0.624 / 0.908 / 0.773 GHz | 1.79 |
| ss 125 °C, low passives | 0.243 / 0.310 / 0.606 GHz | 2.079 / 3.072 / 3.148 GHz | 0.633 / 0.935 / 0.818 GHz | 1.68 |
| ss -40 °C | 0.243 / not run / 0.129 GHz | 1.886 / not run / 3.110 GHz | 0.415 / not run / 0.582 GHz | 2.36 |
| ff -40 °C, high passives | 0.243 / not run / not run | 1.629 / not run / not run | none / not run / not run | not run |

The sweep's lowest point is 0.243 GHz, so that figure is a bound, and every highest input is a grid point of 5 % steps. The schematic runs at ff_hot and ss_rc_low (1.71 V) are the cell configuration's own corners. The schematic's ss -40 °C point and the method's ff -40 °C high-passive point were not run.

The extracted cell runs 30 % slower than its schematic in self-oscillation and top input. The method's node capacitance (about 152 to 173 fF with 30 fF of wiring) is short of the extraction's 34 to 46 fF a node, and it leaves out the converters' load on op and on, so its self-oscillation sits between the two. The method assumes fully switched tails, so it predicts a high edge above 2.4 GHz at every corner, which the extracted cell never reaches. It does rank the crossings as the bench does: the low edge is highest where gm·R is least (ss and ff at 125 °C with low passives), and the first cell, with gm·R of 1.23 at ff 125 °C 1.71 V, did not divide there at all.

## In the loop

Every bench of the loop simulates the extracted cell through its layout key in signoff/pll.toml. The cell's clock inputs hang on the ring oscillator's nodes, so its clock-net capacitance slows the ring. The drawing above cut that load from about 32 to 23 fF a clock net, which brought the top band at ss from 1.222 to 1.252 GHz and the band search at ss from two missed targets to none (`signoff sim signoff/pll.toml vco --corner ss -j 1` and `... model --corner ss -j 1` on copies of commits 245c8a3 and 9ed7176).

On commit 9876f8e each bench of the loop was run once at tt, ss and ff with `signoff sim signoff/pll.toml BENCH --corner C -j 1` (vco, vco_drift, divider, chain, duty with its 16 samples, lock and model; power at tt, iosc_noise at ss, iosc_start at tt). Every row was met except chain_modulus_setup (-39.7, -78.2 and 2.3 ps at tt, ss and ff, met since the modulus flop change of commit 0833d0e, doc/runs/modulus-attempt3.txt) and the model's jitter rows at tt and ff, which are judged at ss only. On the lock bench at ss, div started high and the co-simulation took that as an edge, so the transistor run now starts with latch 3 set to div low, and the lock bench at ss was run again with that change (commit 0e42f4c), where all its rows were met. The figures of the whole CI run are in the README.

| Figure | tt | ss | ff |
|---|---|---|---|
| Top of the highest band (vco.fmax_ghz) | 1.421 GHz | 1.252 GHz | 1.813 GHz |
| Phase margin (model) | 66.39° | 58.19° | 66.57° |
| Band search margin (model) | 255.4 mV | 173 mV | 213 mV |
| Duty at the spine end, worst of 16 samples | 51.67 % | 48.77 % | 52.33 % |
| Chain, wrong div periods in four lanes | 0 | 0 | 0 |

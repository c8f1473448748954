# ravel-clk datasheet

ravel-clk multiplies a 100 MHz reference to (N + F) × 100 MHz, N = 8 to 12, F a 16-bit fraction, for a 0.8 to 1.2 GHz core clock. Unless a line says otherwise, every figure below comes from the clean-clone run of .ci/run of commit f72781c, 2026-12-22, schematic, and names its bench. The loop and jitter sections come from the runs named there, and the output table and the lock time from the clean-clone run of commit 64b086d, 2026-12-23. "Schematic" means transistor netlists with junction areas and estimated wire loads, no layout. "Model" means the loop model fed by block runs at the same corner, and its noise figures are estimates from device noise and simulated sensitivities. The sign-off rows themselves are in the README's results table.

## Ports of pll_core

| Port | Dir | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V ± 5 % |
| ref | in | 100 MHz reference, CMOS |
| en | in | bias and oscillator on |
| b0 to b4 | in | oscillator band, 0 is the lowest frequency |
| r0 to r3 | in | division ratio 4 to 15 for the next div cycle. r1 to r3 change after the rising edge of div, r0 after its falling edge |
| div | out | divided clock to the phase detector and the logic |
| preset | in | phase detector and pump idle, vctrl held at 0.473 to 0.476 × vdd, oscillator fixed-current filter shorted |
| sel_pll | in | 1 routes the PLL to the spine, 0 the reference |
| clk_out | out | spine end, 1 pF |

The control logic, pll_ctrl, drives en, the band, the ratio, preset and sel_pll. Its registers with reset values, sequence and clock crossings are in `doc/pll_ctrl.md`. Out of reset it enables the loop and locks at 1 GHz with no software.

## Ports of pll_ctrl

| Port | Dir | Function |
|---|---|---|
| clk_ref | in | 100 MHz reference, the clock of the registers and the sequencer |
| rst_n | in | asynchronous reset, low for at least three reference cycles, with clk_ref running. en stays high while rst_n is low, so that a reset in lock hands the spine to the reference before the oscillator stops |
| psel, penable, pwrite, paddr[3:0], pwdata[31:0] | in | APB, clk_ref domain |
| prdata[31:0], pready | out | APB read data, combinational from psel and paddr; pready tied high |
| div | in | divided clock from pll_core |
| en, band[4:0], preset, sel_pll, ratio[3:0] | out | to pll_core. en comes from a flop with an asynchronous set and no gate after it |
| locked | out | high in lock |
| irq | out | level interrupt, high while STATUS.lost or STATUS.ref_stopped is set or while the reference is missing, asynchronous to the interrupt controller's clock |

## Start-up and loss of lock

| Step | Time | Spine |
|---|---|---|
| bias start, preset held | 1 µs | reference |
| setting taken into the div domain | 0.16 µs | reference |
| band search, five 64-cycle trials and two 256-cycle counts | 9.72 µs | reference |
| acquisition and four 64-cycle lock windows | 2.6 µs and more | reference |
| locked | | PLL |

Lock from power-up takes at most 14.19 µs at 0.8, 1.0 and 1.2 GHz and at N = 8, F = 0.1 at tt, ss and ff (model bench, model with pll_ctrl in Icarus, clean-clone run of 64b086d). A slip or a lock window off by 2 or more asserts preset at once and hands the spine to the reference within 60 ns (logic bench, model). STATUS.lost and irq are set. en stays high for three reference cycles, so that the switch takes the reference first, and is then low for two, which clears the switch's PLL-side flops even if the oscillator has stopped. After the 1 µs bias wait, with auto_return, the sequence restarts at the band search. Two lock windows in a row whose counts sum to 130 or more, or 126 or less, also drop lock, which catches a steady error of one count a window, while a single window of 63 or 65 (div within an oscillator period of the sampling edge) is taken as wander. A disable (CTRL.enable written 0) and a reset hand over in the same order, and rst_n must be held low for at least three reference cycles. The register-level sequence is in `doc/pll_ctrl.md`. A write to FREQ restarts it with the spine on the reference. A setting outside 8.0 to 12.0 as a whole (N + F/65536, so N = 12 only with F = 0) is rejected: STATUS.rejected is set and the loop keeps its last good setting, its lock and the spine, with no interrupt.

If the reference stops, the logic's reference-domain flops stop with it, and the spine stays on the PLL, since the reference has no clock to give. A watchdog on div raises irq and asserts preset after eight div periods without a reference edge, so the oscillator returns to its band's preset frequency instead of following the pump to its floor. When the reference returns, STATUS.ref_stopped and lost are set and the loop goes through the loss-of-lock sequence and locks again (logic bench, logic case reference_stopped, model with pll_ctrl in Icarus; figures in `doc/pll_ctrl.md`).

## Loop

The figures of this section and the next come from `signoff sim signoff/pll.toml BENCH --corner C -j 1` at tt, ss and ff on commit dc6c06e (schematic), with the model bench as BENCH unless the source names another bench. The pump has four 10 µA units in each source and 0.8 of a unit in the bleed.

| Quantity | tt | ss | ff | Source |
|---|---|---|---|---|
| Pump up current at 0.5, 0.85, 1.2 V | 36.7, 38.1, 37.5 µA | 35.1, 35.9, 35.0 µA | 40.6, 41.8, 41.9 µA | model bench, schematic |
| Bleed, sunk | 8.1 µA | 7.3 µA | 9.0 µA | model bench, schematic |
| div lag behind ref in lock at 0.5, 0.85, 1.2 V | 2.17, 2.14, 2.30 ns | 2.16, 2.07, 2.39 ns | 2.18, 2.18, 2.26 ns | pump bench, schematic |
| Phase detector reset pulse | 0.88 ns | 1.18 ns | 0.66 ns | model bench, schematic |
| Pump noise at 1 MHz, cycle average in lock | 3.20 pA/√Hz | 3.17 pA/√Hz | 3.43 pA/√Hz | pump_noise bench, schematic |
| Filter R1, C1, C2, R3, C3 (fitted from .ac) | 11.1 kΩ, 71.7 pF, 0.90 pF, 35.6 kΩ, 0.36 pF | 13.3 kΩ, 80.2 pF, 1.02 pF, 42.8 kΩ, 0.45 pF | 9.27 kΩ, 63.6 pF, 0.79 pF, 29.7 kΩ, 0.33 pF | model bench, schematic |
| Divider delay, oscillator crossing to div | 0.27 ns | 0.37 ns | 0.20 ns | model bench, schematic |
| KVCO/f by table segment, lower and upper half of 0.5 to 1.2 V | 0.21 to 0.27, 0.25 to 0.28 per volt | 0.21 to 0.28, 0.19 to 0.24 per volt | 0.19 to 0.24, 0.23 to 0.31 per volt | model bench, schematic |
| Spread of Icp · KVCO/f by table segment | 1.34 | 1.51 | 1.69 | model |
| Crossover and phase margin at the centre band | 1.63 MHz, 67.5° | 1.58 MHz, 62.9° | 1.46 MHz, 68.9° | model |
| Least phase margin over bands, ratios and window | 66.45° | 58.21° | 66.68° | model |
| where: band, vctrl, ratio, crossover | 7, 1.00 V, 7.11, 1.83 MHz | 19, 0.55 V, 7.02, 2.04 MHz | 24, 0.50 V, 12.62, 0.89 MHz | model |
| local KVCO there, against its table segment | 201.8 against 191.9 MHz/V | 210.7 against 189.3 MHz/V | 184.0 against 259.4 MHz/V | model bench, schematic |
| Lock point of the lock bench (810 MHz), segment slope, no divider delay: crossover, phase margin | 1.82 MHz, 66.7° | 1.65 MHz, 62.4° | 1.64 MHz, 68.9° | lock bench, model |

The least margin is judged every 50 mV of the window at every band and ratio from 7 to 14, with the divider delay in the open-loop gain and KVCO read 25 mV either side of the level. By the slopes of the table's 175 mV segments the least margin would read 66.52°, 60.05° and 68.26°, up to 1.8° high, because the tuning curve is steepest just above 0.5 V at ss and flattens toward 0.5 V at ff. At ss the margin is least at the high-gain end and at ff at the low-gain end. Every filter capacitor is MIM, m3 and m4 stacked, and R1 is the same high_po poly and width as the V-to-I's Rv. The loop's step response against the model is in `doc/loop_dynamics.md`.

## Jitter at ss

| Source | 0.81 GHz | Source of the figure |
|---|---|---|
| modulator quantization | 15.08 ps | the MASH 1-1 sequence through the closed loop |
| oscillator current path (V-to-I and bias) | 4.30 ps | .noise of iosc and the tuning slope |
| pump and bleed | 2.74 ps | .noise of the pump in each state, weighted with the lock duty |
| ring flicker, ring white | 2.23 ps, 1.53 ps | impulse sensitivity from charge kicks and .noise at the cycle's bias points |
| filter resistors | 1.32 ps | 4kTR through the filter |
| reference, divider | 0.13 ps each | an assumed -150 dBc/Hz floor |
| total, 10 kHz to 50 MHz | 16.20 ps | model bench, model |

At 0.81 GHz the loop sits at band 21, 0.883 V, with a local KVCO/f of 0.232 per volt and a crossover of 1.66 MHz. The total is 12.0 ps at 1.03 GHz and 11.1 ps at 1.19 GHz. The quantization term's closed form gives 14.7 ps at 0.81 GHz. The oscillator's phase noise is -96.4 dBc/Hz at 1 MHz at 0.81 GHz. These are estimates, not the jitter of a transient, and they leave out the quantization folded by pump mismatch. `doc/plots/phase_noise.png` shows each source.

## Oscillator

| Corner | Lowest band at 0.5 V | Highest band at 1.2 V | Least overlap | Largest band step | KVCO/f range | Clamp | Floor |
|---|---|---|---|---|---|---|---|
| tt | 0.546 GHz | 1.576 GHz | 76.8 % | 4.28 % | 0.236 to 0.272 per volt | 1.654 GHz | 0.534 GHz |
| ss | 0.436 GHz | 1.309 GHz | 69.7 % | 5.09 % | 0.207 to 0.247 per volt | 1.357 GHz | 0.421 GHz |
| ff | 0.710 GHz | 1.901 GHz | 77.2 % | 4.17 % | 0.212 to 0.283 per volt | 2.024 GHz | 0.702 GHz |
| ff, 125 °C | 0.737 GHz | 1.723 GHz | 72.3 % | 3.62 % | 0.159 to 0.197 per volt | 1.835 GHz | 0.707 GHz |

Source: vco bench, schematic. No band fails to start at any corner. The oscillator draws 3.85 mW at tt at band 16 and 0.85 V. The noise of iosc at 1 MHz is 0.061, 0.060 and 0.063 nA/√Hz at tt, ss and ff (iosc_noise bench), and the fixed share settles within 0.45 µs of enable with a step under 0.2 % at the release of preset (iosc_start bench).

With the band chosen at one temperature and supply extreme, the targets 0.8, 1.0 and 1.2 GHz stay at least 79.0 mV (tt), 154.5 mV (ss) and 222.2 mV (ff) inside the control window at the other extreme (vco_drift bench). A band at the window centre still moves by up to -2.91 % (tt), -3.57 % (ss) and -2.95 % (ff) between those extremes, more than the design's target of 2 %.

## Prescaler cell

The CML 2/3 cell is the one drawn block. It measures 121.0 × 61.8 µm (7477.2 µm²) and holds 583.2 fF of extracted wiring capacitance (`signoff run signoff/cml_div23.toml --only drc,lvs,pex`, commit eadf5a4, extracted layout). Every bench of the loop simulates it as extracted.

| Corner | Lowest input | Highest input | Self-oscillation | Power | Swing | Oscillator floor and clamp |
|---|---|---|---|---|---|---|
| tt | 0.243 GHz or less | 1.980 GHz | 0.524 GHz | 4.65 mW | 429 mV | 0.524 to 1.581 GHz |
| ss | 0.243 GHz or less | 1.551 GHz | 0.435 GHz | 3.57 mW | 383 mV | 0.413 to 1.299 GHz |
| ff | 0.243 GHz or less | 2.183 GHz | none | 6.83 mW | 563 mV | 0.687 to 1.932 GHz |

Source: divider bench, 300 mV differential sine through 50 Ω, both moduli, loaded by its converters, `signoff sim signoff/pll.toml divider --corner C -j 1` at commit 9876f8e, extracted cell. The floor and clamp are the vco bench's floor_ghz and clamp_ghz from `signoff sim signoff/pll.toml vco` at the same commit, extracted cell, at 27 °C (tt), 125 °C (ss) and -40 °C (ff). The sweep's lowest point is 0.243 GHz, so the lowest input is a bound. The band search counts div on every band it tries, so the cell must divide from the oscillator's floor to its clamp. It divides at least 41 % below the floor and 19 %, 25 % and 13 % above the clamp at ss, tt and ff. At ff the cell holds its state once the input stops and shows no self-oscillation. The five crossings of doc/runs/crossings.txt and the drawn cell's own corners with hot silicon and low passives are in doc/cml_layout.md.

The cell is sized by the geometric method of Zhu and Zhao for regeneration at the worst crossing: 24 µm regenerative pairs, tails of 2.8 and 4.3 µm (α = 0.61 at tt), 854 Ω loads and 60 fF of MIM on each node. `make sizing` reads gm·R of the regenerative pair from an operating point of the cell at each corner and crossing. It is least at ff 125 °C 1.71 V with low passives (1.58) and 2.07 at tt (doc/runs/cml-sizing-corners.txt). mi and p pass two inverters of 2 and 4 µm placed beside the switches they drive.

## Divider chain

The whole divider is driven as the divider row drives the cell, 300 mV differential through 50 Ω each side, and is fed a sequence with every transition among 7 to 14. It runs at 0.35 GHz (below the oscillator's lowest floor), at 0.75 and 1.3 GHz and at a clamp lane above the oscillator's clamp (1.4, 1.7 and 2.1 GHz at ss, tt and ff). div comes from mop and mon through a DC-coupled converter (cml2cmos_dc), so the modulus pulse's duty cannot move its threshold. The modulus setup is the time from mit, the gate of latch 3's modulus switch, to the rise of o that must take it.

| Quantity | tt | ss | ff |
|---|---|---|---|
| Wrong div periods in the four lanes (of 65 each) | 0 | 0 | 0 |
| Ratio settled before the earliest cell takes it, clamp | 660.0 ps | 718.5 ps | 542.8 ps |
| Modulus setup at mit before the rise of o, clamp, rising mi | 72.5 ps | 56.9 ps | 86.8 ps |
| Modulus setup at mit before the rise of o, clamp, falling mi | 56.7 ps | 39.7 ps | 73.0 ps |
| mi to mit, clamp | 107.6 ps | 140.1 ps | 82.7 ps |

Source: chain bench, `signoff sim signoff/pll.toml chain --corner C -j 1` at commit 0833d0e, extracted CML cell.

mi1 moves on the fall of clk2 and must reach mit within the low phase of o, which is one input period at the clamp. The converter from o to clk2 takes more than half of that window, so the modulus flop of cell 2 is built for a short clock-to-output delay. It holds both forms of its input, !(o & mi) and o & mi, through the clock-high phase. On the falling edge a clocked pMOS stack pulls mo up in one stage, or a precharged stage pulls it down in two. mo has no static driver while clk2 is high and holds its level on the mi wire. Cell 2's state flop is clocked through a buffer in div_chain, so clk2 drives only the modulus and swallow flops. Note that the bench times cell 2's sampling instant from the rise of clk2, one buffer delay before the state flop takes it, so the settling figure is short by that delay. div_ext puts out mi2, mi2b and r3b, and the cells take these complements as ports. The failure that led to this is in doc/failures/chain-modulus-setup.md.

## Output

| Quantity | tt | ss | ff | Source |
|---|---|---|---|---|
| Shortest pulse at hand-over, PLL clock 1.236 GHz | 391.7 ps | 398.8 ps | 386.9 ps | switch bench |
| Shortest pulse under pll_ctrl: power-up, stopped PLL clock, ten disables at ten phases | 391.7 ps | 398.8 ps | 386.9 ps | switch bench |
| Shortest pulse from a reset in lock under pll_ctrl, five phases of a 1.236 GHz PLL clock | 391.8 ps | 399.1 ps | 387.1 ps | switch bench, commit 721700e |
| Reference at the spine end after power-up under pll_ctrl, reset of three reference cycles | 32.47 ns | 32.59 ns | 32.38 ns | switch bench, commit 721700e |
| Reference at the spine end after the PLL clock stops while selected | 92.2 ns | 92.4 ns | 92.1 ns | switch bench, commit 721700e |
| Duty cycle at the 1 pF end, 16 mismatch samples at 1.2 GHz, sample 1 also at 0.8 and 1.0 GHz | 50.27 to 51.77 % | 49.17 to 51.42 % | 51.18 to 52.29 % | duty bench |
| Switch power | 0.14 mW | 0.13 mW | 0.15 mW | switch bench, commit 2fc5a88 |
| Spine power at 1.236 GHz | 6.58 mW | 6.58 mW | 6.88 mW | switch bench, commit 2fc5a88 |

The duty bench loads the ring with the prescaler cell and its two converters alone. Its mismatch samples run at 1.2 GHz, where a fixed edge error is the largest share of the period, and in every earlier run with three targets the worst sample was at 1.2 GHz.

## Power

The whole pll_core draws 21.0 mW at tt with the oscillator at 1.38 GHz, every block running and the spine driving 1 pF (power bench, extracted CML cell and every other block as its schematic, clean-clone runs of fcb4cbf and e5711a9).

The array driver's pfet was widened from 115 to 135 um after ss sample 10 read 46.92 % at 1.2 GHz in the earlier clean-clone run of commit eac3cff (doc/runs/signoff-partial.txt, doc/failures/spine-duty-ss-mismatch.md). With 115 um that run read a least duty of 48.48 % at tt and 50.28 to 51.40 % over ff samples 1 to 6.

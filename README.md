# ravel-clk

ravel-clk is the core clock generator of a many-core accelerator on SKY130. A fractional-N charge-pump PLL multiplies the 100 MHz reference to 0.8 to 1.2 GHz, a tapered inverter spine carries the clock to the core array (1 pF at its end), and a glitch-free switch hands the array to the reference whenever the loop is out of lock. It runs from 1.8 V ± 5 % over -40 to 125 °C.

```
 ref ─┬─► PFD ─► CP ─► loop filter ─► V-to-I ─► ring VCO ─┬─ AC ─► out buffer ─► clock switch ─► spine ─► clk_out (1 pF)
      │    ▲           (preset)                 (band)    │        (cml2cmos)      ▲     ▲
      │    │ div                                          │ AC                     │ sel └── ref
      │    └── cml2cmos_dc ◄─ CML 2/3 ◄──► TSPC 2/3 ◄──► TSPC 2/3 ◄──► extension
      │                         ▲ ratio[3:0]
      └──────────────► pll_ctrl: sequencer, band search, lock and slip detector, registers, MASH 1-1 (clocked by div)
```

The output is (N + F) × 100 MHz with N from 8 to 12 and a 16-bit fraction F. A MASH 1-1 modulator clocked by div moves the ratio by -1 to +2, so the divider spans 7 to 14. The first 2/3 cell runs at the oscillator rate as CML latches with poly loads, sized by the geometric current-vector method. It is the one drawn block, and every bench of the loop simulates it as extracted from its layout. The later cells and the range extension are TSPC. The control logic, pll_ctrl, calibrates the band from a count of div against the reference, detects lock, slips and a steady frequency error, rejects settings outside 8.0 to 12.0, hands the spine to the reference on loss of lock, and holds the ring at its band's preset frequency with the spine on the PLL if the reference stops.

## Results

<!-- results: written by tools/results_table.py from a signoff run -->
From the clean-clone run of .ci/run of commit b138a81 (doc/runs/ci-b138a81.txt), verdict OPEN. "Schematic" means transistor netlists without layout, except that every bench that holds the CML 2/3 cell (the oscillator, divider, chain, duty, power, lock and model benches) simulates that cell's extracted layout. signoff marks those rows as on the schematic because the other blocks are not drawn. The lock rows read the settling run of the lock bench (behavioural oscillator and divider, transistor pump, filter and bias, pll_ctrl in co-simulation) and the rows on transistor cycles read the whole transistor pll_core. Rows marked (model) come from the loop model fed by block runs at that corner. Rows not met stand in signoff/pending with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest band at the low end of the control window | at most 0.8 | 0.69444 | GHz | ff | 0.42819 | 0.69444 | met on the schematic |
| Highest band at the high end of the control window | at least 1.2 | 1.2505 | GHz | ss | 1.2505 | 1.8111 | met on the schematic |
| Least overlap of adjacent bands between 0.8 and 1.2 GHz, as a share of a band's span | at least 10 | 70.981 | % | ss | 70.981 | 77.947 | met on the schematic |
| CML 2/3 cell, lowest input that divides by 2 and by 3, 300 mV differential | at most 0.75 | 0.24295 | GHz | tt | 0.24295 | 0.24295 | met on the schematic |
| CML 2/3 cell, highest input that divides by 2 and by 3, 300 mV differential | at least 1.3 | 1.5513 | GHz | ss | 1.5513 | 2.1829 | met on the schematic |
| Lock from power-up, band search included (model) | at most 25 | 14.19 | us | tt | 14.19 | 14.19 | met on the schematic |
| Least phase margin over bands, ratios and control voltage (model) | at least 55 | 58.17 | deg | ss | 58.17 | 66.41 | met on the schematic |
| Integrated jitter 10 kHz to 50 MHz, from device noise and simulated sensitivities (model) | at most 25 | 16.21 | ps | ss | 16.21 | 16.21 | met on the schematic |
| Integrated jitter, stretch (model) | at most 20 | 16.21 | ps | ss | 16.21 | 16.21 | met on the schematic (stretch) |
| Shortest high or low pulse at the spine end while loss of lock hands over to the reference | at least 375 | 386.96 | ps | ff | 386.96 | 398.84 | met on the schematic |
| Duty cycle at the spine's 1 pF end, no trim, under mismatch | at least 47, at most 53 | 52.594 | % | ff sample 14 | 49.065 | 52.594 | met on the schematic |
| Supply power at 1.2 GHz or above, spine included | at most 40 | 20.868 | mW | tt | 20.868 | 20.868 | met on the schematic |
| Closed loop on transistors: phase error still moving in the final 0.5 us, share of the initial error | at most 5 | 0.3353 | % | tt | 0.3353 | 0.3353 | met on the schematic |
| Closed loop on transistors: cycle slips | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Closed loop on transistors at every corner: phase error still moving in the final 0.5 us | at most 5 | 0.4871 | % | ss | 0.2455 | 0.4871 | met on the schematic |
| Closed loop on transistors at every corner: cycle slips | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Model against transistors on the response to a phase step | at most 20 | 18.42 | % | ff | 2.6 | 18.42 | met on the schematic |
| Self-checking logic bench around the loop model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Logic bench cases run, calibration failure among them | at least 5 | 41 |  | tt | 41 | 41 | met |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routed logic: router and DRC violations | at most 0 |  |  |  |  |  | not measured |
| Routed logic: worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routed logic: worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Bands that do not start at 0.5, 0.85 or 1.2 V | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bands that do not start at 0.5, 0.85 or 1.2 V, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Lowest band at 0.5 V at ff, 125 C and 1.89 V, kept 3 % below 0.8 GHz for drift after calibration | at most 0.776 | 0.7214 | GHz | ff temp=125 | 0.7214 | 0.7214 | met on the schematic |
| Least KVCO/f over either half of the control window, bands between 0.8 and 1.2 GHz | at least 0.2 | 0.2081 | 1/V | ss | 0.2081 | 0.2359 | met on the schematic |
| Largest KVCO/f over either half of the control window, bands between 0.8 and 1.2 GHz | at most 0.3 | 0.2826 | 1/V | ff | 0.2464 | 0.2826 | met on the schematic |
| Band chosen at one temperature and supply extreme: least margin of 0.8, 1.0 and 1.2 GHz to the control window edges at the other extremes | at least 0 | 98.6 | mV | tt | 98.6 | 134.9 | met on the schematic |
| Noise of the oscillator current at 1 MHz, bias and V-to-I, iosc held at the running ring's mean voltage | at most 0.1 | 0.063394 | nA/rtHz | ff | 0.059871 | 0.063394 | met on the schematic |
| Oscillator current within 0.5 % of its value from enable, preset asserted, before the band search starts | at most 1 | 0.4489 | us | ss | 0.24093 | 0.4489 | met on the schematic |
| Step of the oscillator current when preset falls and the I0 filter opens | at least -0.5, at most 0.5 | -0.17514 | % | ff | -0.17514 | -0.11405 | met on the schematic |
| Whole divider on transistors, modulator sequence with every transition among 7 to 14: div periods of the wrong length | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Time from ratio settled to the earliest cell sampling instant, at the clamp frequency | at least 0 | 542.8 | ps | ff | 542.8 | 718.5 | met on the schematic |
| Setup of mit at the CML cell's switch gate before the rise of o that must take it, rising and falling, worst over the judged periods at the clamp frequency | at least 0 | 39.7 | ps | ss | 39.7 | 73 | met on the schematic |
| Reference at the spine end after power-up under pll_ctrl (reset of three reference cycles), with the oscillator stopped and the PLL-side enable flops at 1 | at most 40 | 32.591 | ns | ss | 32.382 | 32.591 | met on the schematic |
| Shortest high or low pulse at the spine end under pll_ctrl: power-up, a PLL clock stopped while selected, ten disables in lock with en falling at ten phases of the PLL clock, and five resets in lock | at least 375 | 386.96 | ps | ff | 386.96 | 398.83 | met on the schematic |
| Shortest high or low pulse at the spine end under pll_ctrl from each reset in lock until the reference is on the spine, with rst_n falling at five phases of the PLL clock and held low for three reference cycles | at least 375 | 387.1 | ps | ff | 387.1 | 399.12 | met on the schematic |
| PLL clock and div stopped while selected, under pll_ctrl: time from the stop to the first reference edge at the spine end | at most 150 | 92.35 | ns | ss | 92.14 | 92.35 | met on the schematic |
| Select changes after which the spine end does not carry the selected clock | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Transistor cycles from the step to past its undershoot peak, started in lock: div periods whose oscillator count differs from the ratio record | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Transistor cycles from the step to past its undershoot peak: the applied 2 ns of extra div lag shrinks | at least 0 | 1699.5 | ps | ss | 1699.5 | 1872 | met on the schematic |
| Transistor cycles from the step to past its undershoot peak: vctrl rises to its peak to take out the extra div lag | at least 0 | 73.94 | mV | ff | 73.94 | 99.159 | met on the schematic |
| MASH 1-1 RTL against its bit-exact reference, with a restart from a fractional to an integer setting: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Pump up against down current at vctrl 0.5, 0.85 and 1.2 V | at most 5 | 2.6322 | % | ff | 1.592 | 2.6322 | met on the schematic |
| Phase detector reset pulse, longer than the pump's turn-on | at least 0.5 | 0.66769 | ns | ff | 0.66769 | 1.1775 | met on the schematic |
| Phase detector reset pulse minus the pump's turn-on to 90 % of its current | at least 0 | 0.45857 | ns | ff | 0.45857 | 0.71604 | met on the schematic |
| Pump output noise current at 1 MHz, averaged over the cycle with the lock duty | at most 10 | 3.4296 | pA/rtHz | ff | 3.1658 | 3.4296 | met on the schematic |
| div lag behind ref in lock, set by the bleed | at least 1.5, at most 3 | 2.0647 | ns | ss | 2.0647 | 2.1823 | met on the schematic |
| vctrl held by preset | at least 0.78, at most 0.92 | 0.90422 | V | ff | 0.81558 | 0.90422 | met on the schematic |
| Least phase margin over bands, ratios and control voltage at tt, local KVCO and divider delay included (model) | at least 55 | 66.38 | deg | tt | 66.38 | 66.38 | met on the schematic |
| Settling run: div periods, counted in oscillator periods, that differ from the ratio record | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Transistor cycles from the step to past its undershoot peak: lag change over that of the loop model started from the same vctrl, lag and ratio record | at least 0.5 | 0.8018 |  | ff | 0.8018 | 1.0722 | met on the schematic |
| Settling run under pll_ctrl, started after calibration: rises of locked within 300 reference cycles | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Settling run and transistor cycles under pll_ctrl: runs in which a slip was flagged | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Targets 0.80 to 1.20 GHz in 5 MHz steps, the search replayed on the corner's tuning table at the preset level: targets whose band leaves vctrl outside 0.5 to 1.2 V, cannot reach the target or sets cal_fail | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Least distance of the final vctrl from the nearer edge of the 0.5 to 1.2 V window over the same 81 targets | at least 0 | 171.9 | mV | ss | 171.9 | 255.3 | met on the schematic |
<!-- end of results -->

In the same run signoff/cml_div23.toml ended in SIGNOFF PASS. The drawn cell is DRC clean in both decks that signoff runs, has no item of the ten poly-contact and NPC rules of the kit's sky130A.lydrc in the same run's `make test`, matches in LVS, and its extracted netlist divides from 0.243 GHz (the sweep's lowest point) up to 1.551 GHz at ss and 2.183 GHz at ff over its five corners and at ff 125 °C 1.89 V, and the dropped-contact fault fails LVS.

The rows that are not met, and every part of the specification not built yet, stand in `signoff/pending` with their reasons. The loop's dynamics at each corner are compared with the model in `doc/loop_dynamics.md`, and the control logic's registers and sequence are in `doc/pll_ctrl.md`.

## Tools

The project needs the tools of the SKY130 `chip` machine: ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`), Icarus Verilog, Magic, Netgen and KLayout for the drawn cell, Python 3 with `venv` (numpy, matplotlib, pytest, cocotb and gdstk come from PyPI through `requirements.txt`), and the kit under `$PDK_ROOT`. Sign-off is the command `signoff`, which judges every row of `signoff/pll.toml` and of `signoff/cml_div23.toml` (DRC, LVS and the divider rows of the drawn CML cell) against the specification's limits. The divider bench of `signoff/cml_div23.toml` holds the drawn cell as its only listed cell. Its deck feeds the cell from the bias block and loads it with the two converters, both included from the deck's own netlist, and those two blocks are judged on their schematics in `signoff/pll.toml`. Only a run whose last line reads `SIGNOFF PASS` is signed off. Until every row is met, the run ends in `SIGNOFF OPEN`, and the rows still open are listed, each with its reason, in `signoff/pending`.

## Use

Two commands do everything on a fresh clone. Both make the Python environment in `.venv` and build the co-simulation files first, and every target that simulates the loop also draws the CML 2/3 cell (`make layout`) before its bench runs.

| Command | What it does |
|---|---|
| `make lock` | The lock bench at the typical corner: lock point, settling run under pll_ctrl, the whole loop on transistors from a phase step until past the undershoot that the model predicts, and the loop model from the same start. It prints the figures and writes `build/plots/lock_transient.png` (`make lock-plot` copies it into `doc/plots/`) |
| `make test` | The project's own tests: the modulator and pll_ctrl in Icarus, the measurements, the loop model and noise relations, the sizing script, and the drawn cell's poly contacts and NPC in the kit's `sky130A.lydrc` with its front-end rules on |

Other targets:

| Target | What it does |
|---|---|
| `make logic` | the logic bench: pll_ctrl in Icarus with cocotb, closed around the loop model |
| `make loop-params` | the model bench at tt, which writes `tests/cases/loop_params_tt.json` for the logic bench |
| `make plots` | the tuning curves of every band from the model bench |
| `make sizing`, `make tables` | the CML cell's sizing, and the gm/ID and delay tables in `build/tables/` |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges, recorded in `doc/runs/crossings.txt` (1 to 2 hours of CPU) |
| `make lock-whole` | the whole closed loop on transistors for 3 µs at tt (about 90 minutes of CPU), recorded in `doc/runs/lock-whole-tt.txt` |
| `make layout` | the drawn CML 2/3 cell, `build/gds/cml_div23.gds` from `layout/cml_div23.py` (`make layout-plot` writes `doc/plots/cml_div23_layout.png`) |
| `make poly-contacts` | the drawn cell's poly-contact and NPC rules (licon.8, 8a, 13, 14, 15, 18, npc.1, 2, 4, rpm.5) in the kit's `sky130A.lydrc` with its front-end rules on, which the deck that signoff runs does not check |
| `make signoff` | the whole sign-off |

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the non-leaf tops `pll_core` and `div_chain` |
| layout/ | the gdstk script of the drawn CML 2/3 cell |
| rtl/ | pll_ctrl (sequencer, band search, lock and slip detector, registers), the MASH 1-1 modulator and their co-simulation shells |
| benches/ | ngspice decks and command benches named as in the configuration, the logic bench and bring-up decks |
| model/ | block runs, the edge-by-edge loop model, the linear loop, the noise estimate, the modulator reference and the lock measurement |
| tools/ | sizing tables, CML sizing, filter design, sequence generator, crossings, the poly-contact check, plots |
| signoff/ | the sign-off configurations (the loop, and the drawn CML cell of kind analog), the locked limits and the pending list |
| doc/ | design review, datasheet, pll_ctrl registers, loop notes, failure notes and run records |

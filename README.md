# ravel-clk

ravel-clk is the core clock generator of a many-core accelerator on SKY130. A fractional-N charge-pump PLL multiplies the 100 MHz reference to 0.8 to 1.2 GHz, a tapered inverter spine carries the clock to the core array (1 pF at its end), and a glitch-free switch hands the array to the reference whenever the loop is out of lock. It runs from 1.8 V ± 5 % over -40 to 125 °C.

```
 ref ─┬─► PFD ─► CP ─► loop filter ─► V-to-I ─► ring VCO ─┬─ AC ─► out buffer ─► clock switch ─► spine ─► clk_out (1 pF)
      │    ▲           (preset)                 (band)    │        (cml2cmos)      ▲     ▲
      │    │ div                                          │ AC                     │ sel └── ref
      │    └── cml2cmos ◄─ CML 2/3 ◄──► TSPC 2/3 ◄──► TSPC 2/3 ◄──► extension
      │                      ▲ ratio[3:0]
      └──────────────► pll_ctrl: sequencer, band search, lock and slip detector, registers, MASH 1-1 (clocked by div)
```

The output is (N + F) × 100 MHz with N from 8 to 12 and a 16-bit fraction F. A MASH 1-1 modulator clocked by div moves the ratio by -1 to +2, so the divider spans 7 to 14. The first 2/3 cell runs at the oscillator rate as CML latches with poly loads, sized by the geometric current-vector method. The later cells and the range extension are TSPC. The control logic, pll_ctrl, calibrates the band from a count of div against the reference, detects lock and slips, and hands the spine to the reference on loss of lock.

## Results

<!-- results: written by tools/results_table.py from a signoff run -->
No whole sign-off run of this tree reached its end within the working session, so this table is not yet the generated one. Its figures come from the two partial clean-clone runs recorded in `doc/runs/signoff-partial.txt` (commits 6de1c20 and eac3cff), schematic netlists at tt, ss and ff, and the duty rows after the spine change from single-corner runs. `tools/results_table.py` replaces it from the next whole run.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Lowest band at the low end of the window | at most 0.8 GHz | 0.546 | 0.436 | 0.711 | met |
| Highest band at the high end of the window | at least 1.2 GHz | 1.577 | 1.310 | 1.901 | met |
| CML 2/3 cell lowest and highest input, 300 mV | at most 0.75, at least 1.3 GHz | 0.310, 2.527 | 0.295, 1.796 | 0.243, 3.225 | met |
| Lock from power-up, band search included (model) | at most 25 us | 14.17 | 14.17 | 14.17 | met |
| Least phase margin over bands, ratios and window (model) | at least 55 deg | 64.1 | 56.3 | 66.9 | met |
| Integrated jitter 10 kHz to 50 MHz (model) | at most 25 ps, stretch 20 | | 20.1 | | met, stretch missed |
| Shortest pulse at hand-over | at least 375 ps | 407 (before the spine change) | 404 | 392 | met |
| Duty cycle at the 1 pF end under mismatch, pfet 115 um | 47 to 53 % | least 48.48, at 1.2 GHz | least 46.92, at 1.2 GHz | 50.28 to 51.40 (6 samples) | missed at ss |
| Duty cycle, pfet 135 um | 47 to 53 % | not rerun | 48.40 to 51.41 (10 samples) | 50.24 to 52.29 (samples 1 to 11) | met where run |
| Supply power at tt | at most 40 mW | 21.4 | | | met |
| Closed loop on transistors, residual | at most 5 % | 0.68 | 0.67 | 0.58 | met |
| Cycle slips | 0 | 0 | 0 | 0 | met |
| Model against transistors on the phase step | at most 20 % | 7.45 | 30.98 | 12.36 | missed at ss, listed |
| Logic bench failures, cases, unknown outputs after reset | 0, at least 5, 0 | 0, 21, 0 | | | met |
| Routed logic | | | | | not built, listed |
<!-- end of results -->

The rows that are not met, and every part of the specification not built yet, stand in `signoff/pending` with their reasons. The loop's dynamics at each corner are compared with the model in `doc/loop_dynamics.md`, and the control logic's registers and sequence are in `doc/pll_ctrl.md`.

## Tools

The project needs the tools of the SKY130 `chip` machine: ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`), Icarus Verilog, Python 3 with `venv` (numpy, matplotlib, pytest and cocotb come from PyPI through `requirements.txt`), and the kit under `$PDK_ROOT`. Sign-off is the command `signoff`, which judges every row of `signoff/pll.toml` against the specification's limits. Only a run whose last line reads `SIGNOFF PASS` is signed off. Until every row is met, the run ends in `SIGNOFF OPEN`, and the rows still open are listed, each with its reason, in `signoff/pending`.

## Use

Two commands do everything on a fresh clone. Both make the Python environment in `.venv` and build the co-simulation files first.

| Command | What it does |
|---|---|
| `make lock` | The lock bench at the typical corner: lock point, settling run under pll_ctrl, forty reference cycles on transistors and the loop model from the same start. It prints the figures and writes `build/plots/lock_transient.png` (`make lock-plot` copies it into `doc/plots/`) |
| `make test` | The project's own tests: the modulator and pll_ctrl in Icarus, the measurements, the loop model and noise relations, the sizing script |

Other targets:

| Target | What it does |
|---|---|
| `make logic` | the logic bench: pll_ctrl in Icarus with cocotb, closed around the loop model |
| `make loop-params` | the model bench at tt, which writes `tests/cases/loop_params_tt.json` for the logic bench |
| `make plots` | the tuning curves of every band from the model bench |
| `make sizing`, `make tables` | the CML cell's sizing, and the gm/ID and delay tables in `build/tables/` |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges, recorded in `doc/runs/crossings.txt` (1 to 2 hours of CPU) |
| `make lock-whole` | the whole closed loop on transistors for 3 µs at tt (about 90 minutes of CPU), recorded in `doc/runs/lock-whole-tt.txt` |
| `make signoff` | the whole sign-off |

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the non-leaf tops `pll_core` and `div_chain` |
| rtl/ | pll_ctrl (sequencer, band search, lock and slip detector, registers), the MASH 1-1 modulator and their co-simulation shells |
| benches/ | ngspice decks and command benches named as in the configuration, the logic bench and bring-up decks |
| model/ | block runs, the edge-by-edge loop model, the linear loop, the noise estimate, the modulator reference and the lock measurement |
| tools/ | sizing tables, CML sizing, filter design, sequence generator, crossings, plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, datasheet, pll_ctrl registers, loop notes, failure notes and run records |

# Lock bench

The lock bench (`benches/lock.py`, a command bench that signoff runs at each corner) closes the loop at N = 8 and f = 6554 (F = 0.1000061, 810.0 MHz), where the modulator crosses between ratios 7 and 8 in about a fifth of all cycles. The closed loop on transistors for the whole settling time takes over 30 minutes a corner, so the bench uses the two runs that the specification allows: a settling run with the oscillator and divider behavioural and fitted at that corner, and forty reference cycles of the whole `pll_core` on transistors. Both runs use the corner's own block figures, and both start from the same phase step.

## Lock point

The block figures come from `model/blocks.py` on the corner's header and netlist:

- The band is chosen as the band search does it, bit by bit from the MSB at the preset voltage (0.85 V), keeping a bit while the oscillator runs at or below 810.0 MHz, then the nearer of band b and b + 1. These readings are short (edges 3 to 6).
- The chosen band is read after the bias has settled (edges 80 to 88) at 0.65, 0.85 and 1.05 V, and the lock voltage is interpolated. The three points are the settling run's d_osc table and the model's tuning curve, and they cover the settling run's vctrl excursion (0.81 to 0.90 V at tt).
- The pump currents, the filter values from its .ac run, and the divider delay of the transistor chain complete the loop model's parameters.

From these the bench prints the up current and KVCO at the lock voltage, the crossover and phase margin of `model.linear.phase_margin` there, and the lock lag that the charge balance predicts, (I_bleed T + (I_dn - I_up) t_reset) / I_up.

## Start of the loop runs

The logic is `pll_ctrl` in `d_cosim` (`rtl/pll_ctrl_cosim.sv`), with its modulator, lock detector and slip detection. At the release of its reset it is placed in the state that follows calibration: acquisition on the chosen band with preset released. Its reset is released so that preset falls 1 ns before the first reference edge, which keeps the div edges of the divider's start-up state away from the phase detector.

A short probe run of each deck, with a single late reference edge, gives the first regular div edge and the delay of the reference buffer. The first reference edge at the phase detector is then placed ahead of that div edge by the lock lag plus 2 ns, so the applied error adds to the bleed offset. Three corrections make the step in the phase error equal the applied 2 ns:

- The lock lag is not the nominal 2 ns of bleed offset. The settling run takes it from the charge balance, and the transistor run takes the mean lag that the settling run settles to.
- The reference reaches the phase detector through its source's 50 ps edge and a buf_2, about 0.09 ns after the source starts, and the probe measures this delay.
- The phase error is referred to the first paired div edge, so its settled level is the mean lag less the mean modulator displacement over the final 0.5 us (-0.113 ns at this setting). `pll_ctrl` starts the modulator from reset at that edge, so this mean follows from the MASH sequence and the start is moved by it.

## Settling run

Bias, phase detector, pump and filter are transistors. The oscillator is a d_osc on the three-point table, and the divider is a counting model in Icarus (`benches/lock/settle_divider.sv`) under `pll_ctrl`. The counter takes each cycle's ratio at the first oscillator edge after `pll_ctrl` has seen the div edge that starts the cycle, and holds it to the end of the cycle (see `doc/failures/settle-divider-bit0.md`). When the divider delay is under one oscillator period, as at tt and ff, this is the first oscillator edge of the cycle. The co-simulation delay is trimmed in the probe run so that div follows the d_osc edge by the chain's divider delay, counted from the rising ring crossing. `pll_ctrl` sees div as late as the phase detector does, so its lock detector and the ratio record see the deck's div edges.

The run stops 0.5 us after locked rises, so that the residual window follows lock, and at 4 us after the first reference edge if locked never rises. ngspice's `stop when` ends the transient at the rise of locked, and the deck then sets a second stop 0.5 us later and resumes. The block-run helper takes the interruption that a `stop when` condition causes as intended and every other one as a failure. With every 64-cycle window at exactly 64 counts, locked rises about 260 cycles after the release of preset, and the run ends near 3.1 us.

## Forty cycles on transistors

The whole `pll_core` runs on transistors, with `pll_ctrl` driving the ratio, preset and select pins through kit buffers. The filter starts at the lock voltage and the run lasts forty reference cycles, long enough to pass the undershoot. Every div period is counted in ring periods against the ratio record. The loop model (`model.loop.phase_step_response`) is then started from the same state and run for the same cycles. The state is the first lag, the ratio record and all three filter nodes (nc1, cpout and vctrl) read 1 ns before the first paired reference edge, where preset is released. While preset is high its switches pull cpout and vctrl to the preset tap within nanoseconds but move C1 only slowly, so the three nodes differ at the release (see `doc/failures/lock-model-start-state.md`). The settling run's model starts the same way.

## Figures

The phase error is each div edge's lag behind its reference edge less the modulator displacement Tvco · Σ(ratio - N - F), taken from the ratio record.

| Figure | Definition | Row |
|---|---|---|
| residual_pct | peak-to-peak of the 20-cycle running means of the phase error that lie in the final 0.5 us, as a share of the applied 2 ns | lock_typical, lock_corners (5 %) |
| slips | reference intervals with no div edge or with two, both runs | lock_typical_slips, lock_corners_slips (0) |
| settle_wrong_periods | settling-run div periods, counted in d_osc periods, that differ from the ratio record | lock_settle_periods (0) |
| locked_rises | rises of locked in the settling run | lock_locked (at least 1) |
| slips_flagged | runs in which `pll_ctrl` flagged a slip | lock_slips_flagged (0) |
| transistor_wrong_counts | transistor div periods, counted in ring periods, that differ from the ratio record | lock_transistor_counts (0) |
| transistor_error_shrink_ps | the start error's distance from the settled lag, less the last cycle's | lock_transistor_correction (above 0) |
| transistor_vctrl_rise_mv | highest vctrl at a reference edge less vctrl at the first (forty cycles pass the undershoot, where vctrl falls back) | lock_transistor_vctrl (above 0) |
| transistor_model_ratio | the phase error's change over the forty cycles, divided by the model's change from the same start | lock_transistor_model (at least 0.5) |
| model_error_pct | rms difference of the transistor and model phase errors over the forty cycles, as a share of the applied 2 ns | model_agreement (20 %) |

The measurement refuses a run whose start error (first phase error less the final mean) lies outside half to one and a half times the applied error, because the residual is judged against the applied error. It prints both. The undershoot is the largest excursion past the final value, as a share of the start error, and the tail is the time from that peak until the 20-cycle mean stays within 5 % of the start error.

## Results

From the lock bench at each corner in the sign-off run of .ci/run on a clean clone of commit eac3cff (schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| band, lock voltage | 14, 0.857 V | 21, 0.883 V | 3, 0.884 V |
| Icp, KVCO at the lock voltage | 47.6 uA, 227.6 MHz/V | 44.7 uA, 188.6 MHz/V | 51.9 uA, 219.2 MHz/V |
| crossover, phase margin (model) | 2.23 MHz, 64.1 deg | 2.01 MHz, 58.8 deg | 2.01 MHz, 68.0 deg |
| lock lag, charge balance and settled | 2.170 ns, 2.195 ns | 2.121 ns, 2.100 ns | 2.193 ns, 2.240 ns |
| divider delay, chain and settling run | 0.866 ns, 0.868 ns | 1.025 ns, 1.027 ns | 0.787 ns, 0.789 ns |
| start error, settling run and transistors | 1.980 ns, 2.006 ns | 2.018 ns, 2.004 ns | 1.962 ns, 2.005 ns |
| residual_pct | 0.684 % | 0.666 % | 0.576 % |
| undershoot, at | 12.8 %, 0.22 us | 12.6 %, 0.23 us | 13.3 %, 0.23 us |
| tail | 0.47 us | 0.24 us | 0.63 us |
| locked rises after the first reference edge | 2.59 us | 2.59 us | 2.59 us |
| settling run against the model from the same start | 2.60 % | 14.40 % | 1.61 % |
| settle_wrong_periods, transistor_wrong_counts, slips, slips_flagged | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 |
| transistor_error_shrink_ps | 1843 ps | 1845 ps | 1974 ps |
| transistor_vctrl_rise_mv | 89.2 mV | 123.3 mV | 90.3 mV |
| transistor_model_ratio | 1.047 | 1.342 | 0.930 |
| model_error_pct | 7.45 % | 30.98 % (misses 20 %) | 12.36 % |

These figures come from a model started with all three filter nodes at the vctrl of the first reference edge. At ss the transistors then corrected faster than the model (ratio 1.34) and model_agreement missed its 20 % with 31.0 %. The cause was the filter state that preset leaves (see `doc/failures/lock-model-start-state.md`). With the model started from the three measured nodes, the lock bench at ss (signoff sim, schematic, working tree after 719fcce) reads settle_model_error_pct 1.74 %, transistor_model_ratio 1.045 and model_error_pct 8.37 %. The figures of all three corners after the change are those of the README's run.

With the V-to-I fed from a fixed 0.8242 V on a copy of the tree, the transistor run at tt reads a ratio of 0.378 against the model and fails lock_transistor_model, while shrink and vctrl rise still pass. That run was made on the first loop's oscillator, before the model started from the three filter nodes, and is recorded in `doc/runs/lock-open-loop-tt.txt`. It is not repeated on the present tree.

## Run time

CPU seconds, from the resource use of the bench's ngspice processes, in the clean-clone run of .ci/run of commit f72781c (schematic). That run shared the machine with seven other runs at a time, and on that day a bench left unchanged (divider) took 2.3 times its CPU of the run of 719fcce, so the figures are high against earlier records.

| Part | tt | ss | ff |
|---|---|---|---|
| block figures | 421 | 370 | 521 |
| settling run with its probe (83,000 to 85,000 time points, 50 ps longest step) | 190 | 232 | 315 |
| transistor run with its probe (21,500 to 21,650 time points, 20 ps longest step) | 654 | 669 | 762 |
| whole bench | 1265 | 1271 | 1597 |

The settling run has no transistor ring, since the behavioural oscillator and the bridges put a breakpoint on every edge, so its step only follows the pump and filter. In the forty transistor cycles the trapezoidal rule at 20 ps runs the ring 0.1 % slow against the tuning table, which moves the model's phase error over the forty cycles by 1.8 % (rms) of the applied error. Both decks set xtrtol back to 7, which ngspice lowers to 1 in a deck with XSPICE devices. Only the settling run uses KLU, because with KLU the operating point of the whole pll_core at ff overflows a kit resistor's body expression during gmin stepping.

The whole closed loop on transistors for 3 us was measured at tt with `make lock-whole`, and `doc/runs/lock-whole-tt.txt` holds its record.

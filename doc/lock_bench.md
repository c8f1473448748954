# Lock bench

The lock bench (`benches/lock.py`, a command bench that signoff runs at each corner) closes the loop at N = 8 and f = 6554 (F = 0.1000061, 810.0 MHz), where the modulator crosses between ratios 7 and 8 in about a fifth of all cycles. The closed loop on transistors for the whole settling time takes over 30 minutes a corner, so the bench uses the two runs that the specification allows: a settling run with the oscillator and divider behavioural and fitted at that corner, and a run of the whole `pll_core` on transistors from the phase step to just past its undershoot. Both runs use the corner's own block figures, and both start from the same phase step. A short third run takes div across the falling reference edge for the slip detector.

## Lock point

The block figures come from `model/blocks.py` on the corner's header and netlist. The bench measures only what its own runs and its loop model need, since benches share no results:

- The band is chosen as the band search does it, bit by bit from the MSB at the preset voltage (0.85 V), keeping a bit while the oscillator runs at or below 810.0 MHz, then the nearer of band b and b + 1. These readings are short (edges 3 to 6).
- The chosen band is read after the bias has settled (the last four periods of a run to edge 67) at 0.65, 0.85 and 1.05 V, and the lock voltage is interpolated. The three points are the settling run's d_osc table and the model's tuning curve, and they cover the settling run's vctrl excursion (0.81 to 0.90 V at tt).
- The pump is read at the preset level (0.85 V) alone. The model bench reads it at three levels for its tables, but this loop stays within about 0.1 V of the preset level, where the up current moves by about 0.2 %.
- The filter values from its .ac run and the divider delay of the transistor chain complete the loop model's parameters.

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

## Transistor run

The whole `pll_core` runs on transistors, with `pll_ctrl` driving the ratio, preset and select pins through kit buffers. The filter starts at the lock voltage. The run lasts until three cycles past the undershoot peak that the loop model predicts for the applied step, and at least ten cycles. That step response is the model's run with the step less its run from lock on the same modulator sequence, which leaves out the response to the modulator. The peak lies at cycle 22 at tt and ss and at cycle 30 at ff, so the runs last 25 and 33 cycles. Every div period is counted in ring periods against the ratio record. The loop model (`model.loop.phase_step_response`) is then started from the same state and run for the same cycles. The state is the first lag, the ratio record and all three filter nodes (nc1, cpout and vctrl) read 1 ns before the first paired reference edge, where preset is released. While preset is high its switches pull cpout and vctrl to the preset tap within nanoseconds but move C1 only slowly, so the three nodes differ at the release (see `doc/failures/lock-model-start-state.md`). The settling run's model starts the same way.

## Falling-edge case

The slip detector of `pll_ctrl` must not take for a slip a lag that passes the falling reference edge and rests beyond it, as the logic bench's case lag_rests_across_falling_edge checks on the RTL. In the settling run the lag stays nearly 3 ns short of that edge, so a short third run of the settling deck starts div 7.5 ns behind the reference and runs for 30 cycles. The loop takes the lag below 5 ns after the logic's four alignment cycles (at cycle 6 at every corner), with the modulator moving it to and fro as it passes. The bench refuses the run if the lag crosses within the alignment cycles or never. A flagged slip in this run counts in slips_flagged.

## Figures

The phase error is each div edge's lag behind its reference edge less the modulator displacement Tvco · Σ(ratio - N - F), taken from the ratio record.

| Figure | Definition | Row |
|---|---|---|
| residual_pct | peak-to-peak over the final 0.5 us of the settling run's phase error less the model's response to the same ratio record, smoothed by two one-pole sections of 1.5 reference cycles, as a share of the applied 2 ns | lock_typical, lock_corners (5 %) |
| slips | reference intervals with no div edge or with two, settling and transistor runs | lock_typical_slips, lock_corners_slips (0) |
| settle_wrong_periods | settling-run div periods, counted in d_osc periods, that differ from the ratio record | lock_settle_periods (0) |
| locked_rises | rises of locked in the settling run | lock_locked (at least 1) |
| slips_flagged | runs in which `pll_ctrl` flagged a slip, the falling-edge case among them | lock_slips_flagged (0) |
| transistor_wrong_counts | transistor div periods, counted in ring periods, that differ from the ratio record | lock_transistor_counts (0) |
| transistor_error_shrink_ps | the start error's distance from the settled lag, less the last cycle's | lock_transistor_correction (above 0) |
| transistor_vctrl_rise_mv | highest vctrl at a reference edge less vctrl at the first (the run passes the undershoot, where vctrl falls back) | lock_transistor_vctrl (above 0) |
| transistor_model_ratio | the phase error's change over the transistor run, divided by the model's change from the same start | lock_transistor_model (at least 0.5) |
| model_error_pct | the gain of the model fitted to the transistor run, as its distance from 1 in percent, and the rms left by the fit as a share of the applied 2 ns, added in quadrature | model_agreement (20 %) |

The measurement refuses a run whose start error (first phase error less the final mean) lies outside half to one and a half times the applied error, because the residual is judged against the applied error. It prints both. The undershoot is the largest excursion past the final value, as a share of the start error, and the tail is the time from that peak until the 20-cycle mean stays within 5 % of the start error. Neither is a row.

### Residual

A settled fractional loop still moves with its modulator. Near F = 0.1 the pattern of that response lies at 5 and 10 MHz, and in the settling run at tt it moves the phase error by 4.9 % of the applied error peak to peak. The residual used to be read from 20-cycle running means, which have nulls at every multiple of 5 MHz. They hid the modulator's pattern, but also any ringing there: ±0.5 ns of sustained ringing read 26.3 % at 2 MHz, 0.02 % at 5 MHz and 0.06 % at 10 MHz (Design review of the architecture, section Review of the loop model, the control logic and the drawn cell, finding M9). See also `doc/failures/lock-residual-nulls.md`.

The model's response to the same ratio record is now subtracted first. That model starts in lock, at the lock voltage and the charge-balance lag, and by the final window it carries only the modulator's pattern, so a loop that is still settling from the step, or ringing, keeps its motion. What remains is smoothed by two one-pole sections with a time constant of 1.5 reference cycles. They have no null at any frequency and pass 0.55 of a ringing amplitude at 10 MHz and 0.25 at 20 MHz. A null-free smoother alone would read the modulator's pattern itself, 3.2 % at tt. Both tt readings of the pattern were recomputed from the run's saved waves (`doc/failures/lock-residual-nulls.md`).

### Model agreement

An rms difference over the run compares two loops that have both settled by its end, so it passed a model with twice the pump current, 18.1 % against 20 % (Design review of the architecture, section Review of the loop model, the control logic and the drawn cell, finding M2). The model is now fitted to the transistor run with one gain scale (every pump current of the model scaled alike, which leaves its charge balance and settled lag in place) and one delay (±2 cycles, the model's trajectory held at its start before it). Each run is referred to its own settled level. The model's is the mean phase error over the last 50 of 300 cycles of its own run from the same start. The transistor run ends before it settles, and the whole loop settles apart from the settling run, so its level is fitted as well, within 0.5 ns (a quarter of the applied error) of the settling run's. For each gain the model runs at two steps, which gives it at every level, and the best delay and level follow. The gain comes from a grid of 25 gains from 0.25 to 4 and a golden-section search. model_error_pct adds the gain's distance from 1 (in percent) and the rms that remains (as a share of the applied 2 ns) in quadrature. Tests fit trajectories made with 2, 0.5 and 1.1 times the gain, both with a synthetic sampled loop and with the loop model on a parameter set at tt, and the first two fail while 1.1 passes. A settled-lag offset alone does not move the figure.

## Results

From the lock bench at each corner, `signoff sim signoff/pll.toml lock --corner C -j 1` at commit f0db315 (schematic). `doc/plots/lock_transient.png` is drawn by `tools/plot_lock.py` from the tt run.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, lock voltage | 14, 0.857 V | 21, 0.883 V | 3, 0.884 V |
| Icp, KVCO at the lock voltage | 47.6 uA, 227.6 MHz/V | 44.8 uA, 188.6 MHz/V | 51.9 uA, 219.2 MHz/V |
| crossover, phase margin (model) | 2.23 MHz, 64.1 deg | 2.02 MHz, 58.8 deg | 2.01 MHz, 68.0 deg |
| lock lag, charge balance and settled | 2.167 ns, 2.173 ns | 2.093 ns, 2.091 ns | 2.186 ns, 2.212 ns |
| divider delay, chain and settling run | 0.866 ns, 0.869 ns | 1.025 ns, 1.027 ns | 0.787 ns, 0.789 ns |
| start error, settling run and transistors | 1.999 ns, 2.006 ns | 1.999 ns, 2.005 ns | 1.981 ns, 2.005 ns |
| residual_pct | 0.223 % | 0.378 % | 0.214 % |
| undershoot, at | 12.4 %, 0.23 us | 12.0 %, 0.23 us | 12.7 %, 0.23 us |
| tail | 0.42 us | 0.23 us | 0.58 us |
| locked rises after the first reference edge | 2.59 us | 2.59 us | 2.59 us |
| settling run against the model from the same start (rms) | 0.36 % | 0.33 % | 1.07 % |
| falling-edge case: lag below 5 ns at cycle, slips flagged | 6, 0 | 6, 0 | 6, 0 |
| settle_wrong_periods, transistor_wrong_counts, slips, slips_flagged | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 |
| transistor cycles | 25 | 25 | 33 |
| transistor_error_shrink_ps | 1768 ps | 1618 ps | 1920 ps |
| transistor_vctrl_rise_mv | 89.3 mV | 124.4 mV | 90.2 mV |
| transistor_model_ratio | 1.028 | 1.069 | 0.877 |
| model fit: gain, delay | 1.009, 13.2 ns | 1.038, 11.2 ns | 0.941, 18.4 ns |
| model fit: level against the settling run's, rms left | -49 ps, 0.84 % | -118 ps, 0.84 % | +254 ps, 0.68 % |
| model_error_pct | 1.23 % | 3.93 % | 5.98 % |
| former figure, rms over the same cycles | 6.48 % | 5.23 % | 18.34 % |

Every lock row is met at every corner. At every corner the transistors' step follows the model's by 1.1 to 1.8 reference cycles. In the first cycle after the release of preset the transistor run takes out almost none of the step, as the plot of the tt run shows, and the fit takes this as a delay. The settling run, with the same pump and filter, shows no such delay against the model, so it arises in pll_core's oscillator or divider, or at their start.

At ff the former figure, the rms difference over the run, was 16.8 % in the sign-off run of f72781c and reads 18.3 % over the 33 cycles here. Most of it was not a difference in gain but in the level that the loops settle to. The settling run and the model settle 16 ps apart, while the fit places the level of the whole loop on transistors 254 ps above the settling run's. Referred to that level, the transistor run fits the model with a gain of 0.94 and leaves 0.68 % rms. At ss the level lies 118 ps the other way. We have not traced where this offset arises. With the settling run's level taken as the transistor run's (the fit before its level was freed, in the runs of f481fb2), ff read a gain of 0.58 and 42.5 %, and ss 1.20 and 19.98 %.

## Open loop

With the V-to-I fed from a fixed 0.87 V instead of vctrl on a copy of commit f0db315, the transistor run at tt reads a ratio of 0.414 against the model and fails lock_transistor_model, and model_agreement fails with 75.05 %, while shrink (907 ps) and vctrl rise (108 mV) still pass. The run and two refused runs at 0.85 and 0.86 V are recorded in `doc/runs/lock-open-loop-tt.txt`. The cases for the residual, the model agreement and the falling-edge case are recorded in `doc/runs/lock-broken-cases-tt.txt`. At the later lock point of commit a05cc18 (0.865 V at tt) the bench refused the 0.87 V case, because the lag stayed near 4.2 ns and the last div edge fell after the last ring edge. The case now sets 0.875 V, where at commit 8a281f5 lock_transistor_model reads 0.336 and model_agreement 75.76 %, both failing, while shrink (713 ps) and vctrl rise (99.8 mV) pass.

## Run time

CPU seconds from the bench's own count (the resource use of its ngspice children) and, for the whole `signoff sim ... -j 1` run, user plus system time from `/usr/bin/time`. The machine ran other helpers' simulations at the same time, so the figures carry some spread. Before is the bench at commit 517458f (three pump levels, forty transistor cycles, no falling-edge case), after is commit f0db315. The bench before was run at tt only.

| Part | tt before | tt after | ss after | ff after |
|---|---|---|---|---|
| block figures | 133.3 | 90.6 | 88.1 | 107.1 |
| settling run with its probe | 96.9 | 81.5 | 87.8 | 97.0 |
| falling-edge case with its probe | | 10.7 | 11.8 | 11.4 |
| transistor run with its probe | 259.2 | 147.6 | 136.0 | 233.9 |
| whole bench | 489.4 | 330.5 | 323.7 | 449.4 |
| signoff sim, user and system | 492.3 | 338.3 | 332.0 | 458.5 |

The three corners after the change take 1129 CPU seconds (18.8 minutes) together. At tt the pump at one level saves about 40 s and the shorter transistor run about 110 s. At ff the model's step response is flat around its undershoot, whose deepest point lies at cycle 30, so that run lasts 33 cycles and costs 234 s.

The settling run has no transistor ring, since the behavioural oscillator and the bridges put a breakpoint on every edge, so its step only follows the pump and filter. In the transistor run the trapezoidal rule at 20 ps runs the ring 0.1 % slow against the tuning table, which over forty cycles moved the model's phase error by 1.8 % (rms) of the applied error. Both decks set xtrtol back to 7, which ngspice lowers to 1 in a deck with XSPICE devices. Every transistor deck of the bench uses KLU except the divider-delay deck, which keeps the default solver of the model bench's own delay run, because with KLU and the nodesets below the present modulus flop left div stuck low for the whole run at tt. With KLU the first Newton steps of the whole pll_core's operating point overflowed the body expression of a cml2cmos bias resistor at tt, as it had at ff, so the decks that hold a converter put nodesets at mid-rail on its coupling nodes, as the duty bench does. The band readings last as long as the model's quick readings of the same point (about 10 ns, where edge 4 comes near 5 ns) instead of 20 ns.

With KLU in every transistor deck and the shorter band readings, `signoff sim signoff/pll.toml lock --corner C -j 1` at commit 904edea (schematic) took 346, 332 and 418 CPU seconds at tt, ss and ff, against 405, 365 and 501 s at commit a05cc18 on the same day. Most of the saving is in the transistor run's factor and solve time. The runs and their figures are in `doc/runs/cut-lock.txt`.

The whole closed loop on transistors for 3 us was measured at tt with `make lock-whole`, and `doc/runs/lock-whole-tt.txt` holds its record.

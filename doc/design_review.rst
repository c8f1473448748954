Design review
=============

The plan was reviewed four times by readers who had no part in it and were given only the requirements and the plan. Each finding below has a failing case, a severity, the fix taken into the design, and the test or run that covers it now. A finding whose covering part is not built yet says so and stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At N = 8, F = 0.1 the ratio crosses 7/8 in a fifth of all cycles. With cell 3 left running across a crossing, the sequence 8, 8, 7, 8 came out as 8, 8, 7, 4 and the loop settled near 0.73 GHz.
     - high
     - While ratio[3] is low the extension forces cell 2's modulus input active and holds cell 3 at the end of its cycle.
     - Chain bench on transistors with every transition among 7 to 14 (row chain_wrong_periods). Lock bench at N = 8, F near 0.1, whose ten transistor cycles check every div period against the ratio record (row lock_transistor_counts).
   * - R2
     - cal_fail was judged at the preset voltage, so band 31 at ss failed 1.2 GHz although it reaches it at 0.94 V, and band 0 was never counted.
     - high
     - The chosen band is counted, and cal_fail needs an end band beyond the reach threshold or no lock within 12 us.
     - Logic bench around the loop model: 1.2 GHz with every band scaled so that band 31 runs at 1.18 GHz locks on band 31, 0.8 GHz with band 0 at 0.831 GHz (256-cycle count near 266) locks on band 0, and 1.35 GHz ends in cal_fail with the spine on the reference. These cases scale the tt table rather than use the ss and ff tables.
   * - R3
     - With a target between two bands the search kept the lower band, which could not reach, and vctrl ran past the window.
     - high
     - Bands b and b + 1 are both counted and the count nearer 64 wins. Band steps are 5 % or less, and acquisition has a timeout.
     - Logic bench case with the target 70 % of the way up a band step, which keeps the upper band and locks. Band steps are printed by the vco bench. The model bench replays the search on the corner's tuning table for 81 targets from 0.80 to 1.20 GHz in 5 MHz steps at every corner (rows band_search_sweep and band_search_margin, doc/runs/band-search-sweep.txt).
   * - R4
     - The jitter budget closed only at nominal loop gain, and a pump fed from the beta multiplier drifts as 1/(uCox R^2).
     - high
     - Pump and ring centre current mirror one bias current, and the V-to-I slope is the same poly as R1, so the loop gain is a ratio of mirrors and resistors.
     - The pump, the ring centre current and the CML tails mirror one beta-multiplier current, and Rv is the same high-resistance poly and width as R1. The model bench prints the loop-gain spread at every corner.
   * - R5
     - The modulator moves every div edge by up to a VCO period, so a raw phase-error residual can never fall below 5 % of 2 ns.
     - high
     - The lock measurement subtracts the modulator's displacement from the ratio record and judges 10-cycle means. The start error adds to the bleed offset.
     - Lock measurement tests (settled dithered loop under 1 %, a known 10 % tail, a negated record, missing or garbled records). Rows lock_typical and lock_typical_slips.
   * - R6
     - A MOS capacitor for C1 loses most of its value at the bottom of the control window, and phase margin falls to about 41 degrees at ss cold.
     - high
     - Every filter capacitor is MIM, m3 and m4 stacked.
     - Every filter capacitor is a stacked MIM pair. The filter's .ac at every corner feeds the model's phase margin.
   * - R7
     - The output buffer was DC coupled to the ring, whose common mode is far from the CML cell's.
     - medium
     - Every converter input is AC coupled with its own bias, and the coupling capacitors are part of the equal stage loads.
     - Converter inputs are AC coupled with their own bias. Duty bench at every corner under mismatch.
   * - R8
     - After a slip the VCO ran up to 1.27 GHz before hand-over, which broke the 375 ps pulse limit.
     - medium
     - Preset is asserted at the first slip, then the spine is handed over.
     - Logic bench slip case: preset rises and the spine is handed to the reference within 50 ns of a withheld div edge. The switch bench runs the PLL side at 1.22 GHz (row switch_over).
   * - R9
     - A FREQ write that keeps the band left vctrl outside the window while the counts still looked locked.
     - medium
     - A FREQ write restarts the band search, and slips count missing and extra div edges.
     - Logic bench case of a FREQ write while locked, which returns the spine to the reference and locks again on a new band.
   * - R10
     - Eq. 7 at 0.49 GHz with parasitics alone asked for a 4 V swing, and a constant-gm tail lets I R drift by 1.5 times over corners.
     - medium
     - Explicit node capacitance or a lower alpha, and tails set from a swing replica.
     - Sizing script test that flags a swing beyond headroom. Divider bench at every corner (rows divider_low and divider_high).
   * - R11
     - A 3 us closed-loop transistor run takes 60 to 120 minutes.
     - medium
     - The whole run is measured once at tt. Above 30 minutes the lock bench uses a settling run with behavioural oscillator and dividers plus ten reference cycles on transistors.
     - The whole transistor run at tt (make lock-whole) was stopped at 1.12 us after 52.9 CPU minutes, which extrapolates to about 140 minutes for 3 us (doc/runs/lock-whole-tt.txt). The lock bench therefore uses the settling run and ten transistor cycles. The whole run was later run to its end at tt (91.5 CPU minutes for 3 us).
   * - R12
     - Four VCO periods at the clamp are shorter than the time allowed for ratio to settle.
     - low
     - ratio comes straight from flip-flops and must settle before the earliest sampling instant.
     - Chain bench on transistors with every transition among 7 to 14 (row chain_wrong_periods). Lock bench at N = 8, F near 0.1, whose ten transistor cycles check every div period against the ratio record (row lock_transistor_counts).

Second review
-------------

The second review read the plan and the specification again. Each case was checked by the shortest simulation that could show it where the part existed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The ring frequency follows the beta-multiplier current, which rises with temperature, so the 3 % left after calibration covers only a few degrees of warming, and supply movement has no allowance.
     - high
     - Compensated I0 and cascoded bias (L10 below). Before that, a scratch run with the band fixed at 0.85 V moved band 16 by -6.2 % at -40 C and +3.7 % at 125 C from 27 C, and 1.5 % over supply, so the case holds. Two compensation schemes tried in DC runs made it worse.
     - Row vco_drift_margin (see L10 below). The band centre still moves more than the design's 2 % (signoff/pending, vco_centre_drift).
   * - S2
     - With en low the ring is stopped, and PLL-side enable flops that power up set keep the reference gated off, so the array has no clock.
     - high
     - The PLL-side enable flops are cleared asynchronously while en is low. A scratch run with the clear disabled never passed the reference.
     - Switch bench power-up case with the flops started at 1 (row switch_powerup).
   * - S3
     - At ss the first band trial runs near 0.67 GHz, below the range the prescaler was tested at, and a prescaler falling back to self-oscillation would make the search reject the right half.
     - medium
     - The whole divider is tested down to 0.6 GHz at every corner.
     - Chain bench at 0.6 GHz at every corner (row chain_wrong_periods). The CML cell alone divides down to 0.30 GHz at ss, so it never falls back to self-oscillation at the slowest band.
   * - S4
     - Div edges lie only 0.75 ns from the reference edge at ss, so clock-tree and flop delays can move a div edge across it and give false slips.
     - medium
     - The bleed sinks current, so div lags ref by about 2 ns in lock. A slip must be seen in the counts sampled on both reference edges (L13).
     - Logic bench slip and wander cases. The timing of the crossing through the stock flow at ss and ff is not run yet (rows flow_setup and flow_hold pending).
   * - S5
     - A change from a fractional to an integer setting without a clear leaves a residue that keeps a +1/-1 pattern once in 50 cycles, 35 ps of jitter at 0.8 GHz.
     - medium
     - Restart clears both accumulators and the delayed carries.
     - Icarus test of the modulator against its reference with a restart from f = 0x051F to f = 0 (row modulator_failures).

Review of the first loop
------------------------

The first transistor loop was read as a designer reads it at a review: the netlists, the benches, the lock bench and its measurement, with short reruns of single blocks at tt and ss and one lock bench at tt. Each case below was shown by a run or a calculation on the landed circuits.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With the V-to-I fed from a fixed 0.8242 V instead of vctrl, so that the loop is open, the ten transistor cycles still showed the extra lag shrinking by 168 ps and vctrl rising by 104 mV. Both correction rows passed an open loop.
     - high
     - The transistor part runs forty reference cycles, past the undershoot, and its lag change is judged against the loop model started from the same vctrl, lag and ratio record.
     - Row lock_transistor_model (at least 0.5 of the model's change). The open-loop copy reads 0.378 and fails it, recorded in doc/runs/lock-open-loop-tt.txt. The older correction rows stay.
   * - L2
     - residual_pct compared two 10-cycle means five blocks apart. A loop ringing at ±0.5 ns and 2 MHz read 0.01 %, because the two means lie a whole ringing period apart, and the modulator's 20-cycle pattern aliased into it.
     - high
     - The residual is the peak-to-peak of the 20-cycle running means of the phase error over the final 0.5 µs, as a share of the applied 2 ns. The start error is printed beside the applied one and a run whose start error lies outside half to one and a half times the applied one is refused.
     - Measurement tests in tests/test_lockmeas.py: a ±0.5 ns ringing at 2 MHz must fail at every phase, a settled dithered loop reads under 1 %, a known drift reads 10 % for either sign, a start error unlike the applied one is reported. Rows lock_typical and lock_corners.
   * - L3
     - The settling run's counting divider compared its count with ratio after bit 0 had moved to the next cycle, so a 7 to 8 change counted 6 and an 8 to 7 change counted 9. At tt 68 of 298 periods differed from the ratio record.
     - high
     - The counter takes each cycle's ratio at the first oscillator edge after the logic has seen that cycle's div edge and holds it to the end of the cycle. The time-step failure of the earlier attempt did not return at any corner, so its cause stays unknown.
     - Row lock_settle_periods (0 wrong periods) and an Icarus test that gives the old counter's wrong lengths back (tests/test_settle_divider.py).
   * - L4
     - The behavioural oscillator was fitted on rising edges 4 to 12, before the bias settled, so the whole pll_core ran 0.25 % (about 12 mV of vctrl) above the fit. The behavioural divider's delay was 0.405 ns against 0.80 to 0.86 ns for the chain.
     - medium
     - The oscillator points are read after the bias, the converters' coupling and the bank have settled, and the divider delay comes from a transistor chain run at the same corner. The delay is the shortest one that two bands agree on, since a later edge can agree by chance.
     - Lock bench: the settling run's own div delay against the chain's, printed side by side. Model tests on the delay choice.
   * - L5
     - The pump bench fed every pump copy from an ideal 10 µA source and never saw ib_cp at 7.1 µA at ss and -40 °C. Row pump_reset compared the reset pulse with a fixed 0.5 ns although it stands for the pump's turn-on.
     - medium
     - Every pump copy of the pump bench is fed by its own bias_beta. A row holds the reset pulse against the pump's turn-on to 90 % of its current.
     - Rows pump_reset and pump_reset_margin at every corner. The pump at ss and -40 °C gives 32 to 34 µA with every pump row met (crossing record).
   * - L6
     - The whole-run record came from a commit before the oscillator, pump and filter existed. Drift, band-step and loop-gain figures came from scratch decks, and the datasheet cited KVCO from a bench that did not print it.
     - medium
     - make lock-whole was run to its end at tt and recorded. Every figure in the datasheet names its bench and run. make lock leaves the tree clean and stops on a failed bench.
     - doc/runs/lock-whole-tt.txt (3 µs, 91.5 CPU minutes, no slip, on the first loop's circuits). Datasheet.
   * - L7
     - The bias current was mirrored 69 times into the ring without filtering, so iosc carried 0.95 nA/√Hz at 1 MHz at ss (about 90 % from bias_beta), about -75 dBc/Hz at 1 MHz and 30 to 39 ps rms from this source alone against 25 ps for the whole jitter row.
     - critical
     - I0 and the V-to-I tails come from one gate filtered by 600 kΩ of high_po poly into about 40 pF of mirror gates (pole near 7 kHz). A switch driven by preset shorts the resistor, so the band search sees a settled current and the filter node holds its value at the release. The tuning path stays unfiltered and runs at 80 µA a side into a 3.6 times mirror. The ring's NMOS length stays at 0.15 µm, because the top band at ss has only about 4 % in hand.
     - Rows iosc_noise (at most 0.1 nA/√Hz at 1 MHz), iosc_start and iosc_preset_release at every corner. The model's jitter by source at ss.
   * - L8
     - Pump noise was about 12 pA/√Hz at 1 MHz averaged over the cycle (7 ps rms), mostly from the 1:5 mirror.
     - medium
     - The pump mirrors a 50 µA reference 1:1 with long, low gm/ID sources, and a 1.3 µs filter on the NMOS mirror gates keeps the bias core's noise off the output.
     - Row pump_noise (at most 10 pA/√Hz at 1 MHz, averaged with the lock duty) at every corner. The model's jitter by source.
   * - L9
     - Pump current times KVCO/f ran from 5.5 to 15.5 µA/V, a spread of 2.8 times, because the ring's frequency goes about as I^0.62 and the pump mirrored the PTAT bias while I0 does not. The phase margin at ss came to 51.4°.
     - high
     - The pump takes 50 µA of the same PTAT and CTAT mix as I0. A second degenerated pair centred at 1.05 V adds slope in the upper half of the window. The filter was re-derived from the measured pump and gain (R1 11.1 kΩ, C1 71.7 pF, C2 0.86 pF, R3 35.7 kΩ, C3 0.28 pF) with the loaded poles at 4 fc and 12 fc, because the kit's passive corners lengthen every RC by about a third at ss.
     - Rows kvco_low and kvco_high (KVCO/f between 0.2 and 0.3 per volt in each half of the window). Row phase_margin over bands, ratios and the window at every corner, which prints the gain spread. Fault filter_r1_slip moves it.
   * - L10
     - Band 16 at 0.85 V moved -6.2 % at -40 °C and +3.7 % at 125 °C from 27 °C, and ±1.5 % over supply. Calibrated at 125 °C and cooled to -40 °C, band 16 reached only 0.888 GHz at 1.2 V against its 0.913 GHz target, so lock is lost as the chip cools.
     - high
     - I0 and the pump's reference are 81 % PTAT and 19 % CTAT (the kit's pnp Vbe over high_po), and the beta multiplier is cascoded. The final band decision counts 256 reference cycles and cal_fail compares that count with 256 and a reach threshold of 16.
     - Row vco_drift_margin: for each process corner and targets 0.8, 1.0 and 1.2 GHz, the band chosen at one temperature and supply extreme keeps the target inside the window at the other. The first loop's circuits fail it (doc/runs/vco-drift-first-loop-tt.txt). The band centre still moves up to 3.6 % at ss against the design's 2 %, listed as vco_centre_drift.
   * - L11
     - At ff, 125 °C and 1.89 V band 0 ran at 0.804 GHz at 0.5 V, above the lowest frequency that the range row asks for.
     - medium
     - The V-to-I rework moved band 0 down.
     - Row range_low_ff_hot (band 0 at 0.5 V at most 0.776 GHz at ff, 125 °C, 1.89 V), which keeps the 3 % held for drift after calibration.
   * - L12
     - With band bits 3 and 4 swapped, bands 16 to 22 never start, the vco bench ends in error, and a crash is no catch for a planted fault.
     - medium
     - The vco bench prints a band that does not start as 0 in its table and counts it in stalled_bands, and finishes its run.
     - Row vco_stalled_bands and fault band_bits_swapped, which stalls bands 16 to 22 (doc/runs/fault-band-bits-tt.txt).
   * - L13
     - Falling-edge slip sampling alone flags wander: with the lock bench's 2 ns start error and the modulator, div edges fall 5.1 ns and then 4.9 ns after ref, on both sides of the falling edge.
     - high
     - pll_ctrl counts div edges in the div domain and samples the Gray-coded count on both reference edges. A slip is a lasting change by one in the difference of edge counts, seen at both sampling edges within two cycles. The lock bench runs pll_ctrl in both of its runs.
     - Logic bench slip and wander cases. Rows lock_locked and lock_slips_flagged in the lock bench at every corner.
   * - L14
     - The first loop was slower than designed. A linear check with the measured 45 µA and 155 MHz/V gave 1.63 MHz and 54° at tt, and the tt settling run undershot by 16 % with a 0.55 µs tail.
     - medium
     - Filter re-derived from the measured gain (L9).
     - doc/loop_dynamics.md compares the model's crossover and margin with the settling run's step response at every corner.

Review of the loop model, the control logic and the drawn cell
--------------------------------------------------------------

The landing with the loop model, pll_ctrl and the drawn CML cell was read again as a design review reads it. Phase margin and jitter were recomputed from the model bench's own parameters by independent scripts, the logic bench was run against nine mutations of pll_ctrl, and the divider bench was rerun on the schematic and on the extracted cell at the crossings. M4 to M6, M11's layout part and M13 were taken by the work on the drawn cell that followed. M16 to M19 are taken by the work on the output path, and stand in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The margin search took KVCO as the mean slope of a five-level table. At ss the tuning curve is concave near 0.5 V, so band 20 has 221.6 MHz/V over ±30 mV where the table's segment gives 194.2 MHz/V, and the least margin was 53.5° rather than the 56.3° printed. The divider's 0.37 ns delay was left out of the open-loop gain and costs another 0.3°.
     - critical
     - Every band is judged every 50 mV of the window with KVCO read 25 mV either side of the level, and the divider delay is a pure delay in every open-loop gain. Three reference bands are read in full, the others are interpolated, and every point that could lie within 4° of the least is read itself. The pump then went from five 10 µA units to four, with the bleed at 0.8 of a unit, which keeps the lock lag at 2.07 to 2.18 ns.
     - Row phase_margin on the local figure: 66.45°, 58.21° and 66.68° at tt, ss and ff (doc/runs/loop-local-kvco.txt). Own row phase_margin_typical at tt with the fault filter_r1_slip (14.87°). Model tests with a concave tuning curve and a knee between table levels, each against a brute-force answer.
   * - M2
     - model_error_pct was the rms of transistor minus model phase error over the applied step. A model with twice the pump current read 18.1 %, under the 20 % limit, because two loops that have both settled by cycle 40 agree for most of the run.
     - high
     - Each run's own settled level is taken out, and one gain scale and one delay of the model are fitted to the transistor trajectory. The figure is the fitted gain's distance from 1 and the rms left after the fit, added in quadrature.
     - Row model_agreement. Tests in which trajectories made with 2 and 0.5 times the gain fail, 1.1 times passes and an offset alone leaves the figure. The model with its pump doubled reads 54.80 % at tt (doc/runs/lock-broken-cases-tt.txt).
   * - M3
     - The jitter stretch row was missed by the loop gain rather than by the method: 20.10 ps at ss and 0.81 GHz, 19.2 ps of it quantization.
     - medium
     - The loop re-derived under M1.
     - Row jitter_stretch: 16.20 ps at ss, 15.08 ps of it quantization (doc/runs/loop-local-kvco.txt).
   * - M4
     - At the hot crossings with low passives the CML cell stops dividing. On the extracted cell the lowest input is 0.784 GHz at ss 125 °C 1.71 V and at ff 125 °C 1.89 V, and at ff 125 °C 1.71 V the cell does not divide at any input and self-oscillates at 0.93 GHz. The regenerative pair's gm·R falls to 1.23 there, the tails never switch off, and the cell acts as an injection-locked ring.
     - critical
     - The regenerative pairs went from 12 to 24 µm and the tail split from α = 0.78 to 0.61, with 60 fF of node MIM for 30 fF of wiring. ``make sizing`` reads gm·R at every corner and crossing from an operating point of the cell (least 1.58, at ff 125 °C 1.71 V) and fails below 1.4.
     - The drawn cell's divider rows at its five corners and at ff 125 °C 1.89 V: the extracted cell divides from 0.243 GHz (the sweep's bound) to at least 1.551 GHz everywhere (doc/cml_layout.md). The sizing table is in doc/runs/cml-sizing-corners.txt.
   * - M5
     - The chain bench drives the CML cell with 600 mV differential, twice the divider row's swing, so the loop's benches cannot see M4.
     - high
     - The chain is driven at 300 mV differential through 50 Ω, and a slow lane at 0.35 GHz sits below the oscillator's lowest floor.
     - Rows chain_wrong_periods and chain_settling on the extracted cell: no wrong period at tt, ss and ff and at four of the five crossings (doc/runs/crossings.txt). At ff -40 °C with high passives the clamp lane runs above the cell's top there and is listed in ``signoff/pending``. The slow lane found the AC-coupled div converter tripping on mo's bump (doc/failures/chain-slow-lane-divout.md), now DC-coupled.
   * - M6
     - On the extracted cell at ss and 1.4 GHz, mi takes 425 ps to reach mit and arrives 360 ps after o rises, so latch 3 never swings and every div period comes out even. Minimum inverters drive about 20 fF of wiring from 20 to 40 µm away.
     - high
     - mi and p buffers of 2 and 4 µm beside the switches (mi to mit 133 ps at ss on the extracted cell), and a wider TSPC modulus output stage.
     - Own row chain_modulus_setup. With the buffers alone it was missed at tt and ss (-39.7 and -78.2 ps, 2.3 ps at ff). The TSPC modulus flop now drives mo from one clocked stage and cell 2's state flop has its own clock buffer, which gives 56.7, 39.7 and 73.0 ps at tt, ss and ff (doc/runs/modulus-attempt3.txt). A 60 fF load on the mi wire moves it to -72.6 ps at tt (doc/runs/modulus-broken-60f-tt.txt).
   * - M7
     - CTRL.enable = 0 while locked dropped en at once and cleared the switch's PLL-side flops a reference cycle before sel_pll fell. With en falling 12 ps after a PLL rise at 1.2 GHz the spine end carried a 139.8 ps high pulse.
     - high
     - Disable goes through a hand-over state. sel_pll falls at once, en stays high for three reference cycles and is then low for at least two, and the bias wait follows.
     - Logic case disable_in_lock. The switch bench runs a second switch and spine under pll_ctrl in co-simulation with ten disables at ten phases of a 1.236 GHz PLL clock, judged by row switch_disable (at least 375 ps). The old order fails it with 215 ps (doc/runs/switch-rows-broken-tt.txt).
   * - M8
     - Five of nine mutations of pll_ctrl passed the logic bench: band 0 out of the reach test (the mutant locks on band 0 at 0.47 V), force_ref ignored, the loss-of-lock window widened to ±16, one lock window instead of four, and the final choice biased to b + 1.
     - high
     - Cases below_bottom_band (cal_fail from the reach test before the 12 µs timeout, with the same bound on beyond_top_band), force_ref_in_lock, lock_after_four_windows, drift_to_loss, close_final_choice and search_matches_model, which runs the search's Python copy against the RTL.
     - Logic bench, 32 cases. The nine mutations and a slip from the falling sampler alone are kept as patches and all are caught (doc/runs/logic-mutations.txt).
   * - M9
     - The residual took 20-cycle means, which have nulls at multiples of 5 MHz. Ringing of ±0.5 ns read 26.3 % at 2 MHz but 0.02 % at 5 MHz and 0.06 % at 10 MHz. Without those nulls the loop's own response to the modulator reads 2 to 5 % on a settled loop.
     - medium
     - The model's response to the same ratio record, started from lock, is subtracted first. What remains is smoothed by two one-pole sections of 1.5 cycles, which have no null, and judged peak to peak.
     - Row residual_pct. Tests in which ringing at 2, 5 and 10 MHz fails and a settled dithered loop reads under 1 %. A settling run ringing near 5 MHz reads 11.30 %, where the old means read 0.58 % (doc/runs/lock-broken-cases-tt.txt).
   * - M10
     - The slip cases hid a div edge from the logic only, so the model's oscillator never ran up before preset. With a real skipped edge at 1.2 GHz the oscillator reaches 1.236 GHz by 30 ns, and preset comes 40 to 50 ns after the slip.
     - medium
     - The logic bench's harness doubles the divider ratio for one cycle, so the model's oscillator sees a real skipped edge.
     - Logic case real_slip_top, which reports 1.2355 GHz on band 27 before preset. The switch bench's PLL side runs at 1.236 GHz.
   * - M11
     - Records no longer said what was run. The results in doc/pll_ctrl.md came from a replaced parameter file, R3 said the band-search sweep was not run, the open-loop case of L1 existed only on the first oscillator, and the layout note gave 87 devices where lvs counts 76 and misread the clock nets' capacitance.
     - medium
     - doc/pll_ctrl.md rewritten from a rerun of the logic bench, R3 names the band-search sweep, and the open-loop case was rerun on the present circuits. A lock-bench settling case now takes div across the falling reference edge. doc/cml_layout.md was rewritten from the runs of the redrawn cell, with 76 devices in lvs and the clock nets' load counted apart from their own coupling capacitors.
     - doc/pll_ctrl.md, doc/runs/lock-open-loop-tt.txt (ratio 0.414, fails lock_transistor_model), row lock_slips_flagged with its falling-edge case (doc/runs/lock-broken-cases-tt.txt). doc/cml_layout.md, from its named runs.
   * - M12
     - CI did not fit a 2-core machine: 536 CPU minutes and 82 minutes on 8 cores for commit f72781c, about 270 minutes on 2 cores against the 120 allowed.
     - critical
     - Each bench cut to what its rows need: only the prescaler and its converters load the ring in the duty bench, mismatch samples 2 to 16 run at 1.2 GHz alone because a fixed edge error weighs most there, the vco and chain runs take fewer steps, the divider bisects its input frequency, the lock bench's transistor run stops three cycles past the model's undershoot peak, and the two circuit faults rerun own rows at tt alone. After the extracted cell went into the loop the run grew to 216.9 CPU minutes (e5711a9); KLU and shorter readings in the lock and vco benches, shorter band and snapshot runs in the model bench, runs that halt once their measured window is in (duty and chain), fewer settling cycles in the divider and the switch's device bypass took the clean-clone run of afe46ae to 124.8 CPU minutes and 22.6 minutes on 8 cores.
     - CPU shares by bench in doc/runs/ci-shares.txt, and the wall time, CPU total and CPU by bench of the clean-clone run of .ci/run in its record in doc/runs.
   * - M13
     - The drawn cell's divider rows were judged on the schematic, because the bench also holds the bias block and the converters, which are not drawn.
     - medium
     - The divider bench includes the bias block and both converters from its own netlist, and signoff/cml_div23.toml lists the cell alone. signoff/pll.toml, which lists them, judges them on their schematics.
     - The drawn cell's divider rows, judged on its extraction.
   * - M14
     - pll_ctrl reset enable to 1 and drove en from it, so en was high from reset, and the switch bench's power-up case held en low for 50 ns, which the logic never does. At a real power-up the spine could carry the ring's start-up pulses and no reference.
     - high
     - en is held high through reset and falls when reset is released, stays low for two reference cycles, and the bias wait follows. Reset must last at least three reference cycles. While en and sel_pll are both low the switch sets its first reference flop.
     - Logic cases power_up_order and reset_in_lock. Row switch_powerup is judged on the switch driven by pll_ctrl (32.5 ns at tt). The reset in lock on transistors came with N11.
   * - M15
     - The PLL-side flops of the switch clear only on PLL edges or on en low. On loss of lock the logic lowered sel_pll and never dropped en, so an oscillator that stops while selected leaves the spine with no clock.
     - high
     - Loss of lock goes through the same hand-over state as disable, so en drops three reference cycles after sel_pll whatever the PLL clock does.
     - Logic case loss_of_lock_clears_switch. Switch-bench case with the PLL clock stopped while selected, driven by pll_ctrl, row switch_stopped (92.2 ns at tt against at most 150).
   * - M16
     - Duty holds every sample but not three sigma: ff at 1.2 GHz has a mean of 51.72 % and a sigma of 0.465 %, so mean plus three sigma is 53.11 %. The spine's P/N ratio leaves +1.5 to +2.0 % at ff.
     - high
     - Taken by the work on the output path that follows: the spine centred at ff and a three-sigma row on the same samples.
     - Not yet covered.
   * - M17
     - The ring's supply sensitivity is missing from the jitter budget. ±10 mV on vdd moves the ring 117 MHz/V at tt and 95 MHz/V at ss, and about 8 mV rms of supply noise between 2 and 50 MHz would use the whole headroom under 25 ps at ss.
     - medium
     - Taken by the work on the output path that follows: the vco bench prints the sensitivity, the model's jitter table carries a supply-noise line at a stated allowance, and the ring's supply is filtered if needed.
     - Not yet covered.
   * - M18
     - KVCO/f of 0.316 to 0.337 per volt and a 6.31 % band step at ss -40 °C, and 0.159 to 0.197 per volt at ff 125 °C 1.89 V, are printed by runs that no row judges.
     - medium
     - Taken by the work on the output path that follows: the model's phase margin at those crossings in the crossings record.
     - Not yet covered.
   * - M19
     - The switch bench fed an ideal 50 % PLL clock with 40 ps edges at 1.22 GHz. With the buffer's 52 % duty at ff and the 1.236 GHz top frequency the shortest pulse is estimated at 379 to 386 ps.
     - medium
     - Taken by the work on the output path that follows: the switch driven from the ring through cml2cmos at the top frequency.
     - The PLL side now runs at 1.236 GHz but is still an ideal pulse, which stands in ``signoff/pending``.

Review of the loop on the extracted cell, the sequencing and the records
------------------------------------------------------------------------

The landing that put the extracted CML cell into the loop, mended the margin and the agreement measure and sequenced the switch from pll_ctrl was read again as a design review reads it. A clean-clone CI reproduced the README's figures, the loop's margin was recomputed from settled-oscillator runs, the ff lock run was read cycle by cycle, the drawn cell and the chain were rerun at crossings that CI does not cover, and ten new mutations of pll_ctrl went through the logic bench. N8 to N12 and N16 to N18, which concern the control logic and the fresh clone, are taken below. N1 to N7 and N13 to N15 are taken by the work on the cell on the ring's drive, the modulus at ss cold, the model on the loop's real oscillator and the records. Those with a figure stand in ``signoff/pending`` until then (lock_model_delay, chain_modulus_setup_ss_cold, crossing_chain_clamp_lane, cml_ring_drive and broken_case_pump_noise).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N8
     - The loss-of-lock thresholds had no evidence behind them. Every locked case read exactly 64 in every window, because the bleed holds div 1.4 to 3.0 ns behind the reference, so a detector with no hysteresis or with its fast side at 67 passed all 32 cases.
     - high
     - Cases that put div on the sampling edge (63 and 65 expected, lock held), hold it one count off for two windows either way and two counts off in one window (loss), and drift the oscillator fast until lock drops.
     - Logic cases wander_at_sampling_edge, count_off_fast, count_off_slow, two_counts_off and drift_to_loss_fast. The mutations no_hysteresis and fast_side_67 are among those rerun in doc/runs/logic-mutations.txt.
   * - N9
     - Lock after three windows passed, since the case accepted four or five, and a count of good windows kept over a bad one passed.
     - medium
     - The case takes each window's count from the edge times, names the settling windows and requires lock exactly at the end of the first run of four good windows. A second case withholds one div edge from the logic after two good windows.
     - Logic cases lock_after_four_windows and bad_window_in_acquisition, and tests of the window count in tests/test_logic_windows.py. The mutations lock_three_windows and count_kept_over_bad_window in doc/runs/logic-mutations.txt.
   * - N10
     - Register reset values were unchecked. auto_return reset to 0 passed, the reset test counted unknown bits only, and irq was never checked.
     - medium
     - The reset test compares every register field and unlisted bit, in two resets and after the release, with the register table, and the defined output levels with their reset levels, irq among them. A loss-of-lock case never writes CTRL.
     - Row logic_reset (reset_x counts unknown and mismatching bits, 799 in all) with tests of broken copies in tests/test_pll_ctrl.py, logic case loss_without_ctrl_write, and the mutation auto_return_reset_0.
   * - N11
     - en was a flop ANDed with a term of rst_n. With rst_n reaching the gate 450 ps after the flop's set, en dipped for 194 ps and the spine carried a 281.8 ps pulse at tt and 1.236 GHz.
     - medium
     - en is a flop on the falling reference edge with rst_n as its asynchronous set and no gate after it, so the flow needs no timing exception. It falls at the first falling reference edge after the release.
     - The switch bench's five resets in lock under pll_ctrl, at 0.13 to 0.93 of a 1.236 GHz PLL period, judged by own row switch_reset_in_lock: 391.8, 399.1 and 387.1 ps at tt, ss and ff. The old gate with a 450 ps skew, kept as tests/cases/broken/switch_reset_skew.patch, fails it with 300.1 ps at tt (doc/runs/switch-reset-in-lock.txt). en falling at a falling reference edge made the switch take the reference a cycle later at power-up, so en low with sel_pll low now sets both reference-side flops (switch_powerup 32.47 ns at tt).
   * - N12
     - An out-of-range setting was accepted. N = 14 with the modulator's +2 wrapped the ratio to 0, and N = 12 with F = 0xFFFF asked for 1.3 GHz, where the low pulse at 52 % duty is about 369 ps against 375.
     - medium
     - FREQ is checked as a whole, N + F/65536 from 8.0 to 12.0, and LOOP's reach threshold must not be 0. A rejected write sets STATUS.rejected and nothing else. The port table states that rst_n must stay low for at least three reference cycles.
     - Logic case bad_settings (eight FREQ values, N = 12 with F = 0x8000 among them, and a reach of 0, then N = 12 with F = 0 taken). The mutation twelve_any_fraction.
   * - N16
     - A steady error of one count a window kept lock. A slip needs both samplers within two cycles, and a window had to read 62 or 66, so a loop with vctrl at a rail counting 65 in every window stayed locked and selected.
     - high
     - Two windows in a row that sum to 130 or more, or 126 or less, drop lock. A single 63 or 65 stays wander.
     - Logic cases count_off_fast and count_off_slow (loss exactly at the end of the second window off, no slip), wander_at_sampling_edge (no loss), drift_to_loss_fast, and the mutation no_pair_rule.
   * - N17
     - ``make lock`` on a fresh clone stopped after 13 s, because no target it depends on drew the CML cell, and CI called ``make layout`` apart.
     - high
     - Every target that simulates the loop depends on the drawn cell's GDS, and CI reaches the layout only through ``make signoff``.
     - ``make lock`` on a fresh clone with an empty HOME drew the GDS and finished (doc/runs/make-lock-fresh-clone.txt). The clean-clone CI run.
   * - N18
     - A stopped reference went unseen. Every flop of the sequencer runs on clk_ref, so the logic froze in LOCKED with sel_pll high while the pump pulled vctrl to its floor.
     - medium
     - A watchdog in the div domain flags a reference missing for eight div edges in lock. It holds preset and raises irq with the spine kept on the PLL, and the reference domain takes the flag as a loss of lock when the reference returns (STATUS.ref_stopped).
     - Logic case reference_stopped, model tests of a stopped reference, the mutation watchdog_no_preset, and the datasheet's start-up and loss-of-lock section.

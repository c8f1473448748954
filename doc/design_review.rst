Design review
=============

The plan was reviewed twice by readers who had no part in it and were given only the requirements and the plan. Each finding below has a failing case, a severity, the fix taken into the design, and the test or run that covers it now. A finding whose covering part is not built yet says so and stands in ``signoff/pending``.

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
     - Pending: the band search is part of the control logic, which is not built yet.
   * - R3
     - With a target between two bands the search kept the lower band, which could not reach, and vctrl ran past the window.
     - high
     - Bands b and b + 1 are both counted and the count nearer 64 wins. Band steps are 5 % or less, and acquisition has a timeout.
     - Pending: the band search and the loop model are not built yet. Band steps are printed by the vco bench.
   * - R4
     - The jitter budget closed only at nominal loop gain, and a pump fed from the beta multiplier drifts as 1/(uCox R^2).
     - high
     - Pump and ring centre current mirror one bias current, and the V-to-I slope is the same poly as R1, so the loop gain is a ratio of mirrors and resistors.
     - The pump, the ring centre current and the CML tails mirror one beta-multiplier current, and Rv is the same high-resistance poly and width as R1. The loop-gain spread over corners is reported by the model, which is pending.
   * - R5
     - The modulator moves every div edge by up to a VCO period, so a raw phase-error residual can never fall below 5 % of 2 ns.
     - high
     - The lock measurement subtracts the modulator's displacement from the ratio record and judges 10-cycle means. The start error adds to the bleed offset.
     - Lock measurement tests (settled dithered loop under 1 %, a known 10 % tail, a negated record, missing or garbled records). Rows lock_typical and lock_typical_slips.
   * - R6
     - A MOS capacitor for C1 loses most of its value at the bottom of the control window, and phase margin falls to about 41 degrees at ss cold.
     - high
     - Every filter capacitor is MIM, m3 and m4 stacked.
     - Every filter capacitor is a stacked MIM pair. The filter .ac at the corners feeds the pump bench now and the phase margin of the model later (pending).
   * - R7
     - The output buffer was DC coupled to the ring, whose common mode is far from the CML cell's.
     - medium
     - Every converter input is AC coupled with its own bias, and the coupling capacitors are part of the equal stage loads.
     - Converter inputs are AC coupled with their own bias. Duty bench at every corner under mismatch.
   * - R8
     - After a slip the VCO ran up to 1.27 GHz before hand-over, which broke the 375 ps pulse limit.
     - medium
     - Preset is asserted at the first slip, then the spine is handed over.
     - Pending for the logic (preset at the first slip). The switch bench runs the PLL side at 1.22 GHz (row switch_over).
   * - R9
     - A FREQ write that keeps the band left vctrl outside the window while the counts still looked locked.
     - medium
     - A FREQ write restarts the band search, and slips count missing and extra div edges.
     - Pending: the control logic is not built yet.
   * - R10
     - Eq. 7 at 0.49 GHz with parasitics alone asked for a 4 V swing, and a constant-gm tail lets I R drift by 1.5 times over corners.
     - medium
     - Explicit node capacitance or a lower alpha, and tails set from a swing replica.
     - Sizing script test that flags a swing beyond headroom. Divider bench at every corner (rows divider_low and divider_high).
   * - R11
     - A 3 us closed-loop transistor run takes 60 to 120 minutes.
     - medium
     - The whole run is measured once at tt. Above 30 minutes the lock bench uses a settling run with behavioural oscillator and dividers plus ten reference cycles on transistors.
     - The whole transistor run at tt (make lock-whole) was stopped at 1.12 us after 52.9 CPU minutes, which extrapolates to about 140 minutes for 3 us (doc/runs/lock-whole-tt.txt). The lock bench therefore uses the settling run and ten transistor cycles. A complete whole run is still to be recorded.
   * - R12
     - Four VCO periods at the clamp are shorter than the time allowed for ratio to settle.
     - low
     - ratio comes straight from flip-flops and must settle before the earliest sampling instant.
     - Chain bench on transistors with every transition among 7 to 14 (row chain_wrong_periods). Lock bench at N = 8, F near 0.1, whose ten transistor cycles check every div period against the ratio record (row lock_transistor_counts).2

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
     - None yet. A scratch run with the band fixed at 0.85 V moved band 16 by -6.2 % at -40 C and +3.7 % at 125 C from 27 C, and 1.5 % over supply, so the case holds. Two compensation schemes tried in DC runs made it worse.
     - Pending: the drift row and the compensation (signoff/pending, vco_drift).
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
     - The bleed sinks current, so div lags ref by about 2 ns in lock. Slip counting on the falling reference edge and timing of that crossing belong to the control logic.
     - Pending: the control logic is not built yet.
   * - S5
     - A change from a fractional to an integer setting without a clear leaves a residue that keeps a +1/-1 pattern once in 50 cycles, 35 ps of jitter at 0.8 GHz.
     - medium
     - Restart clears both accumulators and the delayed carries.
     - Icarus test of the modulator against its reference with a restart from f = 0x051F to f = 0 (row modulator_failures).

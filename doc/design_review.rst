Design review
=============

The plan was reviewed twice before design work by readers who had no part in it and were given only the requirements and the plan. Each finding below has a failing case, a severity, the fix taken into the design, and the test or run that covers it now. A finding whose covering part is not built yet says so and stands in ``signoff/pending``.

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
     - COVER_R1
   * - R2
     - cal_fail was judged at the preset voltage, so band 31 at ss failed 1.2 GHz although it reaches it at 0.94 V, and band 0 was never counted.
     - high
     - The chosen band is counted, and cal_fail needs an end band beyond the reach threshold or no lock within 12 us.
     - COVER_R2
   * - R3
     - With a target between two bands the search kept the lower band, which could not reach, and vctrl ran past the window.
     - high
     - Bands b and b + 1 are both counted and the count nearer 64 wins. Band steps are 5 % or less, and acquisition has a timeout.
     - COVER_R3
   * - R4
     - The jitter budget closed only at nominal loop gain, and a pump fed from the beta multiplier drifts as 1/(uCox R^2).
     - high
     - Pump and ring centre current mirror one bias current, and the V-to-I slope is the same poly as R1, so the loop gain is a ratio of mirrors and resistors.
     - COVER_R4
   * - R5
     - The modulator moves every div edge by up to a VCO period, so a raw phase-error residual can never fall below 5 % of 2 ns.
     - high
     - The lock measurement subtracts the modulator's displacement from the ratio record and judges 10-cycle means. The start error adds to the bleed offset.
     - COVER_R5
   * - R6
     - A MOS capacitor for C1 loses most of its value at the bottom of the control window, and phase margin falls to about 41 degrees at ss cold.
     - high
     - Every filter capacitor is MIM, m3 and m4 stacked.
     - COVER_R6
   * - R7
     - The output buffer was DC coupled to the ring, whose common mode is far from the CML cell's.
     - medium
     - Every converter input is AC coupled with its own bias, and the coupling capacitors are part of the equal stage loads.
     - COVER_R7
   * - R8
     - After a slip the VCO ran up to 1.27 GHz before hand-over, which broke the 375 ps pulse limit.
     - medium
     - Preset is asserted at the first slip, then the spine is handed over.
     - COVER_R8
   * - R9
     - A FREQ write that keeps the band left vctrl outside the window while the counts still looked locked.
     - medium
     - A FREQ write restarts the band search, and slips count missing and extra div edges.
     - COVER_R9
   * - R10
     - Eq. 7 at 0.49 GHz with parasitics alone asked for a 4 V swing, and a constant-gm tail lets I R drift by 1.5 times over corners.
     - medium
     - Explicit node capacitance or a lower alpha, and tails set from a swing replica.
     - COVER_R10
   * - R11
     - A 3 us closed-loop transistor run takes 60 to 120 minutes.
     - medium
     - The whole run is measured once at tt. Above 30 minutes the lock bench uses a settling run with behavioural oscillator and dividers plus ten reference cycles on transistors.
     - COVER_R11
   * - R12
     - Four VCO periods at the clamp are shorter than the time allowed for ratio to settle.
     - low
     - ratio comes straight from flip-flops and must settle before the earliest sampling instant.
     - COVER_R12

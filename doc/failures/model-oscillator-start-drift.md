# Loop model: oscillator read before its loads settled

The first fit of the behavioural oscillator read rising edges 4 to 12 of a run that starts with stage 1 split by .ic, and it ran 0.25 % below the whole pll_core. The bias core is not the cause. In that run vp of bias_beta stays within 0.1 mV of its operating point from the first nanosecond.

The drift comes from three slow nodes that the split start leaves away from their running state:

- The AC-coupled inputs of the converters on stages 2 and 3 (100 fF into 370 kOhm, about 40 ns). They charge to the split DC levels, 1.35 V and 0.34 V against 0.87 V in the run.
- The clock coupling of the first CML cell (590 fF into 41 kOhm, 24 ns). Its tail gate starts near 0.44 V and ends at 0.98 V.
- The ib_vco mirror gate, about 6 pF of the V-to-I output device on a 20 uA diode (about 15 ns). When iosc moves from its operating point to its running level, the output device's gate-drain capacitance kicks this line by about 1 mV.

At band 16, 0.85 V and tt the reading is 0.2 % low at edges 3 to 12, 0.05 % low at edge 40, 0.015 % at edge 60 and within 0.005 % from edge 80. A start at the balanced point with a 10 mV kick is worse, because iosc then moves further and the ib_vco kick reaches 6 mV. Reading with a 20 ps step adds 0.08 % of error, and 40 ps adds 0.35 %.

A table read from the first edges of a split start and scaled to two settled points still missed settled readings by up to 1 %, because the bank's open plates add a band-dependent drift (0.8 % at band 31). The model now works as follows:

- A settled frequency is read from the periods around edge 64 at 10 ps.
- One settled run of band 16 at 0.85 V writes every node at its end. Each band then runs from that state by .ic, with the bias and the V-to-I left to their operating point and each open plate set to the running level of an open plate on the same node.
- The quick readings of band 16 at 0.5, 0.85 and 1.2 V are scaled to settled readings of the same points, and that scale is applied to every band at that level.
- Every reading is corrected for the trapezoidal step error, (2 pi f h)^2 / 12, which the readings at 10, 20 and 40 ps follow to 0.03 %.

At tt the table then lies within 0.03 % of settled readings at bands 0, 20 and 31.

A step of vctrl while the ring runs shows the same slow line. From 0.85 to 1.2 V the frequency covers about 87 % of the step within 3 ns and the rest over more than 40 ns, so the oscillator gain has a slow part near 6 MHz. The model takes the settled table and leaves that part out.

# Pump: currents drift for 100 ns after the start

With the pump fed by bias_beta and started from its operating point, the up current read from the slope between 1 and 3 ns of lag falls from 46.7 uA over the first two cycles to 42.5 uA at 0.5 V and tt. The steps between successive 20 ns windows shrink by about half each time, so the time constant is near 30 ns. The switching kicks the PMOS mirror gate, which carries about 6 pF of gate on the 10 uA diode, and the gate settles to a level that the pulses hold away from the DC point. At 0.85 and 1.2 V the drift is under 1 %.

A read at 70 to 120 ns is still about 1 % high at 0.5 V. The loop model reads each mean over three two-cycle windows from 20 to 80 ns and extrapolates them with Aitken's formula. At tt this lands within 0.3 % of a read at 130 to 150 ns, at half the run time. A run whose window means do not settle geometrically is an error.

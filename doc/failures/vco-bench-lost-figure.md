# vco: bench lost its fmin figure and timed out on the slow bands

The first runs of the vco bench had two faults of their own. The lowest band at ss needs about 14 ns for seven rising crossings, and a fixed 9 ns transient left the stop measure empty, which the sign-off tool treats as a void run. The bench now sets each transient to 8.5 periods of the band below at the same control voltage, starting from 24 ns for band 0.

fmin_ghz was set inside the loop while the first transient's plot was current, so the vector belonged to that plot and was gone when the loop ended ("&fmin: no such variable"). fmin and fmax are now created before the first analysis, like the loop counters.

A later ss run stopped with "Timestep too small" at band 11, 1.2 V, exactly at the end of its transient (13.2528 ns). The end time came from a division and lay off the 10 ps step grid. It is now rounded up to a whole 0.1 ns, and the ss run was repeated.

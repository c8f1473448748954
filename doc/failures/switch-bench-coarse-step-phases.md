# Switch bench: disable phases merged with a coarse time step

To cut the switch bench's CPU, the deck was first run with device bypass and a step ceiling of 24 ps instead of 12 ps. The pulse widths at both spine ends moved by at most 1.0 ps, but at tt the post stopped with "en fell at 9 phases of the PLL clock, fewer than 10", so no row of the bench had a figure.

## Cause

The bridges between the deck and pll_ctrl take their inputs at the simulator's time points, so an en fall moves by up to a time step as the steps around the reference edge change. With 24 ps steps the ten en falls in lock moved by -7.6 to +9.3 ps against the 12 ps run, and two phases came 0.0176 of a PLL period apart, under the 0.02 at which the post counts them as one. In the 12 ps run the closest two phases are 0.027 apart, so the count of ten holds with about 6 ps to spare.

## Fix

The step ceiling stays at 12 ps. Device bypass alone is kept, because it leaves the time points nearly as they were (record in doc/runs/cut-swpump.txt).

# Chain bench: wrong periods at ff with a coarse time step

To cut the chain bench's CPU, the lanes other than the clamp lane were first run at 12 time steps of their own input period. At tt and ss every lane divided right, but at ff the 0.6 GHz lane (139 ps steps) counted 10 wrong div periods, each two input periods short (ratio 10 read as 8, 7 as 5), recorded in doc/runs/bench-cuts.txt.

## Cause

The wrong periods come from the time step, not from the circuit: the same lane divides right at ff with 25 steps a period (the earlier deck) and with steps of at most 64 ps. Which internal node the 139 ps step misses at ff was not traced, so 64 ps is kept as the coarsest step that was run and held there.

## Fix

Every lane other than the clamp lane steps at most 64 ps (a twelfth of a 1.3 GHz period), and the clamp lane keeps 25 steps a period. The chain's rows read 0 wrong periods at tt, ss and ff with those steps, and the cut saves CPU at tt and ss but not at ff.

# lock bench: settling divider counts with the next cycle's bit 0

The modulator puts out ratio bit 0 on the falling edge of div, half a div period early, because the first 2/3 cell takes its modulus bit within a few tens of picoseconds of the div edge. The counting divider of the settling run (`benches/lock/settle_divider.sv`) compared its count with ratio at the end of each cycle, when bit 0 already held the next cycle's value. A 7 followed by an 8 was therefore counted as 6, and an 8 followed by a 7 as 9. In the sign-off run of b6c3869 at tt, 68 of 299 div periods differed from the ratio record, and the old counter alone in Icarus, clocked by an ideal oscillator, also gives 68 in 300. The errors came in pairs that cancel, so the residual met its row, but the modulator displacement subtracted in those cycles was wrong.

## Fix

The counter now loads the ratio into its own register at the first oscillator edge of each cycle and compares with that register until the cycle ends. This is the value that the transistor chain takes for the same cycle. Where the divider delay exceeds one oscillator period, the modulator has not yet moved at that edge, so the register is loaded at the first oscillator edge after the modulator has seen the div edge. The settling run counts every div period in oscillator periods, from the d_osc edges seen through a bridge, and reports the periods that differ from the ratio record as settle_wrong_periods (row lock_settle_periods, at most 0). `tests/test_settle_divider.py` runs the counter in Icarus for about 350 cycles with 7, 8 and 9 in the sequence, with a divider delay of 0.86 ns and of 2.56 ns, and compares every period with the record. It fails on the old counter.

## Time-step failure

An earlier form of this fix stopped the tt settling run at 2.94 us with "timestep too small" on the reference source. It did not return in any settling run of the present bench, at tt or ff, with the d_osc table read after the bias has settled and the co-simulation delay trimmed to the chain's divider delay. Because it could not be reproduced, its cause is not known. Every ngspice log is searched for the message, so the bench stops with an error if it appears again.

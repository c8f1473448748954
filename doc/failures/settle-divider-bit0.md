# lock bench: settling divider counts with the next cycle's bit 0

After ratio bit 0 moved to a flop on the falling edge of div, the counting divider of the settling run (`benches/lock/settle_divider.sv`) still compares its count with the modulator's ratio at the end of each cycle. By then bit 0 already holds the next cycle's value. In the sign-off run of b6c3869 at tt, 68 of 299 cycles had a length other than the one in the ratio record, found by comparing the div periods with the record. The transistor chain takes bit 0 at the start of its cycle, so the model does not follow it there. The errors come in pairs that cancel, and the residual met its row at every corner, but the subtraction of the modulator's displacement is wrong in those cycles, so the lock_typical and lock_corners figures rest on a flawed settling model.

This is not mended yet. Holding the ratio from the first oscillator edge of each cycle gave residuals of 1.30 % at ss and 1.73 % at ff, but the tt settling run then stopped at 2.94 us with ngspice's "timestep too small" on the reference source. That change was taken back until the time-step failure is understood, and the item stands in `signoff/pending` as settle_divider_bit0.

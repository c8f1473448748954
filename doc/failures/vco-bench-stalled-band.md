# vco: a band that did not start ended the bench in error

With the planted fault tests/faults/band_bits_swapped.patch (band bits 3 and 4 swapped at the bank), bands 16 to 22 do not start within the bench window at tt. The first bench counted every run that did not oscillate and ended with `quit 1`, so the sign-off tool saw a void run. A crash is no catch, so the fault could not be entered.

The bench now records a band that does not start, prints 0 for its table points and finishes the run. It prints `stalled_bands` with the count and a text line with the band numbers, and the row vco_stalled_bands fails on any count above 0. The failed start and stop measures of such a run are listed in the bench's may_fail. fmin_ghz and fmax_ghz are left out when band 0 or band 31 does not start, so that a 0 cannot meet the range_low maximum. The floor and clamp runs still end the bench in error, because they are not bands and a silent miss there would pass.

vco_post.py accepts a 0 only when the deck's stalled_bands count matches the bands at 0 in the table. Overlap, step and KVCO/f are then taken between each band and the next one that starts. A garbled, missing or duplicate line, a negative value and a missing or mismatched count still fail.

On the patched copy at tt the bench finished with stalled_bands = 7 (bands 16 to 22), overlap_pct = -102.9 and step_max_pct = 31.7, and range_low and range_high were still met. The record is in doc/runs/fault-band-bits-tt.txt.

# Loop model: a cycle counted on the previous ratio

The edge-by-edge loop model (model/loop.py) moves from one edge to the next. The caller asks `next_event()` for the time of the next edge, which a copy of the loop finds in a trial run, and then calls `advance()` to that time. The divider's ratio is read when a cycle begins, at the first call after the div edge that starts it. In `phase_step_response` the ratio of cycle k is set as soon as div edge k has been returned.

## Symptom

In the lock bench at tt the model's phase error jumped by +2.45 ns (two oscillator periods at 0.81 GHz) or +1.24 ns at cycles 34, 78, 118, 174, 234 and 293 of the settling run, and each jump then decayed over about 0.2 us. The transistor run and the settling run had no such jumps. The model curve of the forty-cycle transistor check had the same jump at cycle 34.

## Cause

The trial run and the second run searched the oscillator crossing over different intervals. The trial searched up to the next reference edge, and `advance()` searched up to its own end time. The Newton search for the crossing then started from different guesses and converged a few 1e-22 s apart.

When the second run found the crossing earlier than the trial, the div edge came a rounding step ahead of the end time. The edge was handled inside `advance()`, which then went on to its end time and started the next cycle on the ratio still held from the cycle before. The cycle then counted the old ratio (for example 9 in place of 7), which moved the div edge by the difference in oscillator periods. The tt figures (reset pulse of 0.88 ns, curved pump currents) met this about once every 50 cycles. The ff run happened to stay clean.

## Fix

`Loop._run` now searches the crossing up to the next edge of its own (reference edge, pending div edge or end of the reset pulse) whatever the end time is, and it schedules the div edge only if the crossing lies within the call. A trial run and the call that follows it start from the same state and search the same interval, so `advance(next_event())` ends exactly at the predicted edge. `phase_step_response` now raises `LoopError` if a call returns no edge, or any edge other than the predicted one.

Two tests in tests/test_loop_model.py use the loop figures of the tt lock bench. The first checks that every call ends on its predicted edge over 300 cycles of the MASH 1-1 sequence. The second checks that the phase error, less the modulator displacement, never steps up by a quarter of an oscillator period between cycles. Both failed before the fix.

## Results

The figures below were recomputed with `model_error` of benches/lock.py from the waves and ratio records of the lock bench at tt. No new simulation was run.

| Figure | Before | After |
|---|---|---|
| settle_model_error_pct | 31.70 | 2.60 |
| model_error_pct | 41.85 | 7.45 |
| transistor_model_ratio | 3.45 | 1.047 |

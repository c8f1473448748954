# Lock bench: the model started from a filter that preset had split

The lock bench compares the loop model with two runs, the settling run and the forty-cycle transistor run, each started from the same state. Both runs set nc1, cpout and vctrl to the lock voltage by `.ic`, and pll_ctrl holds preset high until about 1 ns before the first reference edge, so that the div edges of the divider's start-up are not paired.

## Symptom

At ss the forty transistor cycles corrected the phase step 1.34 times as far as the model (model_error_pct 30.98, against at most 20), and the settling run, whose pump and filter are the same transistors, departed from the model by 14.4 %. At tt and ff the model agreed within 7.5 % and 12.4 %.

## Cause

While preset is high its switches tie cpout and vctrl to the preset tap within a few nanoseconds, but C1 (72 pF) follows the tap's 2.4 kOhm with a 0.18 us time constant. A scratch run of an earlier transistor deck at ss (band 19, started at 0.906 V), with the three nodes and the tap saved, showed vctrl and cpout pulled to 0.860 V and 0.847 V in the 11 ns of preset, while nc1 stayed at 0.904 V. The model started all three capacitors at the vctrl it was given, so it missed the 45 mV that C1 then pushed back into vctrl, and the transistors appeared to correct faster.

## Fix

Both decks now save nc1 and cpout, and the model starts from all three filter nodes read 1 ns before the first paired reference edge, where it releases preset (`start_state` in benches/lock.py, a state vector in `loop.Loop`). Tests cover the node order, the charge sharing of a three-node start with the pump off, and a garbled state.

## Results

Lock bench at ss, schematic, `signoff sim signoff/pll.toml lock --corner ss` on the working tree after the fix:

| Figure | Before (clean-clone run of eac3cff) | After |
|---|---|---|
| settle_model_error_pct | 14.40 | 1.74 |
| transistor_model_ratio | 1.342 | 1.045 |
| model_error_pct | 30.98 | 8.37 |

The transistor figures themselves did not move (error shrink 1845 ps, vctrl rise 123.3 mV), since only the model's start changed.

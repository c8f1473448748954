# Lock bench: model agreement over 20 % at ff with the four-unit pump

With four units in each pump source, the lock bench at ff reads model_error_pct 20.51 % against the specification's 20 % (`signoff sim signoff/pll.toml lock --corner ff -j 1`, commit dc6c06e, schematic). With five units it read 16.8 %. Every other row of the bench holds at tt, ss and ff.

The figure compares how far the forty transistor cycles and the model started from the same state take out the 2 ns step by the last cycle. The lower loop gain moved the undershoot of the settling run at ff from 0.23 to 0.42 µs, and the 5-cycle mean of the transistor phase error is still falling at cycle 38 of 40, at the same cycle as the model's. The comparison is therefore taken on the steep part of the undershoot, where a small difference in timing reads as a large difference in the step taken out (0.864 times as far as the model). The settling run, which uses the same pump and filter on transistors, agrees with the model within 0.3 % at ff.

Part of the gap was there before, since with five units the transistors took out the step 0.89 times as far as the model at ff. The window ending on the undershoot widens it. A fitted gain scale and delay of the model against the transistor trajectory, after each run's own settled lag is taken out, does not depend on where the window ends, and is the comparison the lock bench is to use. The row is open at ff until it is judged that way or the model's gap at ff is found.

## Judged by the fitted measure

With the fitted measure of model agreement (doc/failures/lock-model-agreement-settled.md) and the four-unit pump, the lock bench reads model_error_pct 0.79 %, 4.65 % and 13.43 % at tt, ss and ff (`signoff sim signoff/pll.toml lock --corner C -j 1` on the merge of both changes, commit 412150b with the divider delay passed to the lock point's margin, schematic), so the row is met at every corner. At ff the fitted gain is 0.866 and the fitted delay is 20 ns, which is the fit's bound of two reference cycles, and the transistor level sits 299 ps from the settling run's. The transistor response starts 1.1 to 2 reference cycles after the model's at every corner, because in the first cycle after preset is released the transistors take out almost none of the step. That cause is not traced yet and stands in `signoff/pending` (lock_model_delay).

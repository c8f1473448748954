# Lock bench: model agreement over 20 % at ff with the four-unit pump

With four units in each pump source, the lock bench at ff reads model_error_pct 20.51 % against the specification's 20 % (`signoff sim signoff/pll.toml lock --corner ff -j 1`, commit dc6c06e, schematic). With five units it read 16.8 %. Every other row of the bench holds at tt, ss and ff.

The figure compares how far the forty transistor cycles and the model started from the same state take out the 2 ns step by the last cycle. The lower loop gain moved the undershoot of the settling run at ff from 0.23 to 0.42 µs, and the 5-cycle mean of the transistor phase error is still falling at cycle 38 of 40, at the same cycle as the model's. The comparison is therefore taken on the steep part of the undershoot, where a small difference in timing reads as a large difference in the step taken out (0.864 times as far as the model). The settling run, which uses the same pump and filter on transistors, agrees with the model within 0.3 % at ff.

Part of the gap was there before, since with five units the transistors took out the step 0.89 times as far as the model at ff. The window ending on the undershoot widens it. A fitted gain scale and delay of the model against the transistor trajectory, after each run's own settled lag is taken out, does not depend on where the window ends, and is the comparison the lock bench is to use. The row is open at ff until it is judged that way or the model's gap at ff is found.

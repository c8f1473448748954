# Lock bench: a residual with nulls at multiples of 5 MHz

The lock bench judges the settled loop by the residual, the motion of the phase error in the final 0.5 us of the settling run as a share of the applied 2 ns (lock_typical and lock_corners, at most 5 %).

## Symptom

The residual was the peak-to-peak of 20-cycle running means. A mean over 20 reference cycles has nulls at every multiple of 5 MHz, so ±0.5 ns of sustained ringing read 26.3 % at 2 MHz but 0.02 % at 5 MHz and 0.06 % at 10 MHz (Design review of the architecture, section Review of the loop model, the control logic and the drawn cell, finding M9). A loop ringing at 5 MHz would have passed.

## Cause

The means were chosen to hide the loop's own response to the modulator, which near F = 0.1 has its pattern at 5 and 10 MHz, exactly on those nulls. That response is large. In the settling run at tt the phase error moves by 4.9 % of the applied error peak to peak in the final window, and a smoother without nulls still reads 3.2 % there, so neither a null-free smoother alone nor the raw peak-to-peak can be judged against 5 %.

## Fix

The response to the modulator is now taken out before smoothing. The loop model runs on the same ratio record, started in lock at the lock voltage and the charge-balance lag, and its phase error is subtracted cycle by cycle. What remains is smoothed by two one-pole sections with a time constant of 1.5 reference cycles, which have no null at any frequency, and its peak-to-peak over the final 50 cycles is the residual (`residual` and `smoothed` in model/lockmeas.py). Because the model starts in lock and not from the step, a loop that is still settling or ringing keeps its motion.

Tests in tests/test_lockmeas.py cover ringing at 2, 5 and 10 MHz at four phases (all read above 15 %), a settled dithered loop whose subtracted response is 10 % off in gain (under 1 %), the same loop with nothing subtracted (above 2 %) and with the response of the wrong sign, a drift of known size in both signs, and a response of the wrong length or not finite.

## Results

Settling run of the lock bench at tt, schematic, `signoff sim signoff/pll.toml lock --corner tt -j 1` at commit f481fb2. The bench printed the residual. The other three readings were recomputed from the same run's saved waves by a scratch script, for comparison only.

| Reading of the final 0.5 us | Share of the applied 2 ns |
|---|---|
| raw peak-to-peak | 4.92 % |
| 20-cycle means (the former residual) | 0.64 % |
| two one-pole sections, nothing subtracted | 3.25 % |
| two one-pole sections after the model's response to the ratio record (the residual) | 0.22 % |

The broken case with a settling loop that rings near 5 MHz is recorded in doc/runs/lock-broken-cases-tt.txt.

# Lock bench: a model agreement that any settled loop passed

model_agreement (at most 20 %) compares the loop model with the whole loop on transistors after the applied 2 ns phase step, both started from the same state.

## Symptom

The figure was the rms difference of the two phase errors over forty cycles, as a share of the applied error. A model with twice the pump current read 18.1 %, under the limit (Design review of the architecture, section Review of the loop model, the control logic and the drawn cell, finding M2).

## Cause

Any loop that has settled by cycle 40 agrees with the model late in the run, so half the cycles add little to the rms whatever the gain. At the same time a mere offset between the levels that the two loops settle to counts in full. The whole loop on transistors settles up to a few hundred picoseconds from the settling run and the model, which share its pump and filter but have a behavioural oscillator and divider (the fitted levels below). We have not traced where the difference arises. At ff that offset made most of the former 16.8 %.

## Fix

The model is fitted to the transistor run with one gain scale (every pump current of the model scaled alike) and one delay, each run referred to its own settled level, and the figure is the fitted gain's distance from 1 and the rms left by the fit, added in quadrature (`fit_model` in model/lockmeas.py, `model_simulator` in benches/lock.py). The transistor run's own level is fitted within a quarter of the applied error of the settling run's, since the run ends before it settles. Tests fit trajectories made with 2, 0.5 and 1.1 times the gain, with a synthetic sampled loop and with the loop model on the tt parameter set. The first two fail and 1.1 passes. A settled-lag offset alone does not move the figure, and a delay of one cycle alone reads under 3 %.

## Results

Lock bench, schematic, `signoff sim signoff/pll.toml lock --corner C -j 1` at commit f0db315. The former figure is printed by the same runs as transistor_model_rms_pct, over the new run length (25 cycles at tt and ss, 33 at ff).

| Figure | tt | ss | ff |
|---|---|---|---|
| former rms figure | 6.48 % | 5.23 % | 18.34 % |
| fitted gain | 1.009 | 1.038 | 0.941 |
| fitted delay | 13.2 ns | 11.2 ns | 18.4 ns |
| fitted level against the settling run's | -49 ps | -118 ps | +254 ps |
| rms left by the fit | 0.84 % | 0.84 % | 0.68 % |
| model_error_pct | 1.23 % | 3.93 % | 5.98 % |

The broken case with twice the pump current in the model reads 54.8 % (doc/runs/lock-broken-cases-tt.txt).

# Loop dynamics

The loop is a third-order charge-pump loop with its crossover between 1.5 and 2 MHz. Each source of the pump has four 10 µA units, and the filter is R1 11.1 kΩ, C1 71.7 pF, C2 0.86 pF, R3 35.7 kΩ and C3 0.28 pF as drawn. We compare here the model's linear figures at the lock bench's lock point (N = 8, F = 0.1, 810 MHz) with the step response of the settling run, in which bias, phase detector, pump and filter are transistors and the oscillator and divider are fitted to that corner, and with the forty reference cycles of the whole transistor pll_core. Every figure comes from `signoff sim signoff/pll.toml lock --corner C -j 1` at tt, ss and ff on commit dc6c06e (schematic), except the local figures at ss, which come from the model bench's jitter estimate in `signoff sim signoff/pll.toml model --corner ss -j 1` on the same tree.

| Corner | Band, vctrl | Icp, KVCO (segment) | Crossover, phase margin (segment) | Undershoot, at | Tail |
|---|---|---|---|---|---|
| tt | 14, 0.857 V | 38.1 µA, 227.6 MHz/V | 1.82 MHz, 66.7° | 10.9 %, 0.24 µs | 0.62 µs |
| ss | 21, 0.883 V | 35.8 µA, 188.6 MHz/V | 1.65 MHz, 62.4° | 8.0 %, 0.27 µs | 0.36 µs |
| ff | 3, 0.884 V | 41.8 µA, 219.2 MHz/V | 1.64 MHz, 68.9° | 15.0 %, 0.42 µs | 0.57 µs |

The lock bench takes KVCO from the slope of its three tuning reads at 0.65, 0.85 and 1.05 V and leaves the divider delay out, so its margin is a segment figure. At ss the model bench reads the same lock point locally (band 21, 0.883 V) at 187.8 MHz/V and gives 1.66 MHz and 62.2° with the divider delay, 0.3° below the segment figure. The least margin over every band, ratio and level of the window is in the datasheet (58.2° at ss).

The undershoot is the largest excursion of the 20-cycle mean of the phase error past its final value, as a share of the 2 ns start error. The tail is the time from that peak until the mean stays within 5 % of the start error.

With five units in each source (commit f72781c) the settling run undershot by 12.1 to 12.7 % at 0.23 µs and settled 0.23 to 0.59 µs after the peak, with 59° to 68° at the lock point. With four units the crossover falls by about a tenth. At tt and ss the undershoot is 10.9 and 8.0 % and comes 10 and 40 ns later than before. At ff it grows to 15.0 % and its peak moves from 0.23 to 0.42 µs, where the lower crossover sits closer to the zero and the slow part of the response holds the mean past its final value for longer. The forty transistor cycles pass the undershoot at tt and ss, where their 5-cycle mean of the phase error is least at cycle 25 and cycle 27, at the same cycles as the model started from the same state. At ff that mean is still falling at cycle 38 of 40, so the forty cycles end at the undershoot instead of past it.

The edge-by-edge model started from the same state agrees with the settling run within 1.2 % at tt and 2.2 % at ss. Against the whole loop on transistors, the former rms measure of model agreement read 20.51 % at ff on the runs of dc6c06e. With the fitted measure, on the merged tree after commit 412150b (`signoff sim signoff/pll.toml lock --corner C -j 1`, schematic), model_error_pct reads 0.79 %, 4.65 % and 13.43 % at tt, ss and ff, with fitted gains of 1.005, 1.046 and 0.866, and the transistors take out the step 1.014, 1.064 and 0.857 times as far as the model in the same cycles (doc/failures/lock-ff-model-agreement.md).

# Loop dynamics

The loop is a third-order charge-pump loop with a crossover near 2 MHz. We compare here the model's linear figures at the lock bench's lock point (N = 8, F = 0.1, 810 MHz) with the step response of the settling run, in which bias, phase detector, pump and filter are transistors and the oscillator and divider are fitted to that corner. Both come from the lock bench at each corner in the clean-clone run of .ci/run of commit f72781c, 2026-12-22 (schematic).

| Corner | Band, vctrl | Icp, KVCO | Crossover, phase margin (model) | Undershoot, at | Tail |
|---|---|---|---|---|---|
| tt | 14, 0.857 V | 47.6 µA, 227.6 MHz/V | 2.23 MHz, 64.1° | 12.4 %, 0.23 µs | 0.42 µs |
| ss | 21, 0.883 V | 44.7 µA, 188.6 MHz/V | 2.01 MHz, 58.8° | 12.1 %, 0.23 µs | 0.23 µs |
| ff | 3, 0.884 V | 51.9 µA, 219.2 MHz/V | 2.01 MHz, 68.0° | 12.7 %, 0.23 µs | 0.59 µs |

The undershoot is the largest excursion of the 20-cycle mean of the phase error past its final value, as a share of the 2 ns start error. The tail is the time from that peak until the mean stays within 5 % of the start error.

The first loop gave 1.63 MHz and 54° at tt in a linear check with its measured 45 µA and 155 MHz/V, and its settling run undershot by 16 % with a 0.55 µs tail. The redesigned V-to-I raises KVCO/f near the centre of the window to about 0.28 per volt, and the re-derived filter (R1 11.1 kΩ, C1 71.7 pF, C2 0.86 pF, R3 35.7 kΩ, C3 0.28 pF) places the crossover at 2.0 to 2.2 MHz with 59° to 68° at the lock point. The settling run now undershoots by 12.1 to 12.7 % and settles 0.23 to 0.59 µs after the peak.

The edge-by-edge model started from the same state agrees with the settling run within 0.9 % at tt, 1.9 % at ss and 0.3 % at ff. Against the forty transistor cycles it is within 5.0 % at tt and 6.8 % at ss. At ff it is 16.8 % off, and there the transistors take out the step 0.89 times as far as the model in the same time, against 1.00 at tt and 1.03 at ss. The linear figures above do not use the edge-by-edge model.

# Loop dynamics

The loop is a third-order charge-pump loop with a crossover near 2 MHz. We compare here the model's linear figures at the lock bench's lock point (N = 8, F = 0.1, 810 MHz) with the step response of the settling run, in which bias, phase detector, pump and filter are transistors and the oscillator and divider are fitted to that corner. Both come from the same lock bench run at each corner, `signoff sim signoff/pll.toml lock --corner C` on commit 565c8c1 (schematic).

| Corner | Band, vctrl | Icp, KVCO | Crossover, phase margin (model) | Undershoot, at | Tail |
|---|---|---|---|---|---|
| tt | 14, 0.857 V | 47.6 µA, 227.6 MHz/V | 2.23 MHz, 64.1° | 12.8 %, 0.22 µs | 0.47 µs |
| ss | SS_ROW |
| ff | 3, 0.884 V | 51.9 µA, 219.2 MHz/V | 2.01 MHz, 68.0° | 13.3 %, 0.23 µs | 0.63 µs |

The undershoot is the largest excursion of the 20-cycle mean of the phase error past its final value, as a share of the 2 ns start error. The tail is the time from that peak until the mean stays within 5 % of the start error.

The first loop gave 1.63 MHz and 54° at tt in a linear check with its measured 45 µA and 155 MHz/V, and its settling run undershot by 16 % with a 0.55 µs tail. The redesigned V-to-I raises KVCO/f near the centre of the window to about 0.28 per volt, and the re-derived filter (R1 11.1 kΩ, C1 71.7 pF, C2 0.86 pF, R3 35.7 kΩ, C3 0.28 pF) places the crossover at 2.0 to 2.2 MHz with 64° to 68° at the lock point. The settling run now undershoots by 13 % at tt and settles 0.47 µs after the peak. A second-order loop with a zero at fc/10 and 64° of margin undershoots by about 10 % in the phase step, so the measured 13 % is in line with the added poles.

The loop model agrees with the settling run within 1.6 % at ff. At tt its phase error jumps by about two oscillator periods once in about 50 cycles and then recovers, which neither transistor run shows, so the model-against-transistor figure misses there (listed in `signoff/pending`). The linear figures above do not use the edge-by-edge model and are not affected.

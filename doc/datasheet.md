# ravel-clk datasheet

ravel-clk multiplies a 100 MHz reference to (N + F) × 100 MHz, N = 8 to 12, F a 16-bit fraction, for a 0.8 to 1.2 GHz core clock. Every figure below is from schematic simulation (transistor netlists with junction areas and estimated wire loads, no layout) and names the bench that made it. The sign-off rows themselves are in the README's results table.

## Ports of pll_core

| Port | Dir | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V ± 5 % |
| ref | in | 100 MHz reference, CMOS |
| en | in | bias and oscillator on |
| b0 to b4 | in | oscillator band, 0 is the lowest frequency |
| r0 to r3 | in | division ratio 4 to 15 for the next div cycle. r1 to r3 change after the rising edge of div, r0 after its falling edge |
| div | out | divided clock to the phase detector and the logic |
| preset | in | phase detector and pump idle, vctrl held at 0.472 × vdd |
| sel_pll | in | 1 routes the PLL to the spine, 0 the reference |
| clk_out | out | spine end, 1 pF |

## Loop

| Quantity | Value | Source |
|---|---|---|
| Pump current | 46 µA near lock, 43 µA at vctrl 0.5 V (50 µA designed) | pump bench, tt |
| Bleed | 10 µA sunk, so div lags ref by 2.1 to 2.4 ns in lock | pump bench, tt, ss, ff |
| Phase detector reset pulse | 0.88 ns (tt), 1.18 ns (ss), 0.67 ns (ff), longer than the pump turn-on | pump bench |
| Filter | R1 13.66 kΩ, C1 58.25 pF, C2 1.51 pF, R3 35.15 kΩ, C3 0.30 pF, all capacitors MIM m3 and m4 stacked | loop_filter.sp |
| Crossover and phase margin, filter at nominal gain | 2.00 MHz and 60.5° (tt), 2.24 MHz and 51.4° (ss), 1.74 MHz and 65.7° (ff) | pump bench |
| KVCO/f over 0.5 to 1.2 V | 0.195 to 0.210 per volt (tt), 0.157 to 0.168 (ss), 0.210 to 0.228 (ff) | vco bench |

The phase margin above uses the filter's impedance with the nominal pump current and KVCO. The loop model, which will combine the measured pump, KVCO and filter at every corner, is not built yet.

## Oscillator

| Corner | Lowest band at 0.5 V | Highest band at 1.2 V | Least overlap | Largest band step | Clamp |
|---|---|---|---|---|---|
| tt | 0.561 GHz | 1.565 GHz | 71.9 % | 4.23 % | 1.63 GHz |
| ss | 0.467 GHz | 1.334 GHz | 57.4 % | 4.85 % | 1.38 GHz |
| ff | 0.710 GHz | 1.876 GHz | 75.0 % | 4.12 % | 1.96 GHz |

Source: vco bench (`signoff sim signoff/pll.toml vco --corner C`). The oscillator draws 3.3 mW at tt (bias, V-to-I, ring and bank at band 16). With the band fixed, band 16 at 0.85 V moves by -6.2 % at -40 °C and +3.7 % at 125 °C from 27 °C (scratch run at tt process), more than the 3 % that calibration leaves. This is listed as open.

## Prescaler cell

| Corner | Lowest input | Highest input | Self-oscillation | Power | Swing |
|---|---|---|---|---|---|
| tt | 0.310 GHz | 2.527 GHz | 0.847 GHz | 4.61 mW | 408 mV |
| ss | 0.295 GHz | 1.796 GHz | 0.640 GHz | 3.54 mW | 368 mV |
| ff | 0.243 GHz or lower | 3.225 GHz | 0.858 GHz | 6.28 mW | 479 mV |

Source: divider bench, 300 mV differential sine through 50 Ω, both moduli, loaded by its converters. The sizing script (`make sizing`) gives I_SS1 = 187 µA, I_SS2 = 240 µA, α = 0.78, R = 854 Ω and 113 fF of explicit node capacitance. The self-oscillation frequency sits near 0.85 GHz instead of the design's target of 0.49 GHz, because the capacitance that 0.49 GHz needs stopped the cell dividing at 1.34 GHz at ss.

## Divider chain

The whole divider divides every period right at 0.6, 0.75 and 1.3 GHz and at the clamp lane (1.4, 1.65 and 2.0 GHz at ss, tt and ff), fed a sequence with every transition among 7 to 14. The ratio bits settle 615 to 789 ps before the earliest cell takes them. Source: chain bench at tt, ss and ff.

## Output

| Quantity | tt | ss | ff | Source |
|---|---|---|---|---|
| Shortest pulse at hand-over | 407 ps | 399 ps | 399 ps | switch bench |
| Duty cycle at the 1 pF end, 16 mismatch samples at 0.8, 1.0 and 1.2 GHz | 48.9 % worst | 47.66 % worst | 50.81 % worst (8 samples) | duty bench, development runs |
| Switch power | 0.14 mW | 0.13 mW | 0.15 mW | switch bench |
| Spine power at 1.22 GHz | 6.63 mW | 6.48 mW | 6.64 mW | switch bench |

In the sign-off run that the README names, the duty cycle over all 48 samples of the three corners lay between 47.57 % (ss) and 51.15 %.

## Power

The whole pll_core draws 20.9 mW at tt with the oscillator in its top band at the preset voltage, every block running and the spine driving 1 pF (power bench, in the sign-off run that the README names). An earlier oscillator version drew 26.4 mW in the same bench.

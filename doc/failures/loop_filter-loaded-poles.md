# Loop filter: poles placed on the unloaded formulas

The first filter was sized with the formulas of a second-order filter, with R3 C3 treated as a separate pole. The R3 C3 branch loads cpout, and the V-to-I input was counted as 0.3 pF although its source-degenerated pair presents well under 0.1 pF. The real poles of Z(s) therefore sat near 2.2 fc and 7.2 fc instead of 3 fc and 10 fc, and the phase lag at the crossover was far larger than the placement intended.

A filter with the real poles of Z(s) at 3 fc and 10 fc still falls short at ss. The kit's res and cap corners lengthen every RC of the filter by about a third at ss and shorten it by a quarter at ff, while the loop gain Icp R1 KVCO/N is held by Rv in the V-to-I. At ss the crossover therefore moves towards poles that have come down, and the margin at the top of a 1.5 times gain spread fell below 55 degrees.

We now place the zero at fc/10 and the real poles of Z(s) at 4 fc and 12 fc at tt, with the pump and V-to-I loads included, for fc = 2 MHz at 48.5 uA (pump bench, tt, mean of up and dn at 0.85 V) and KVCO/f = 0.245 per volt.

| Element | Value at tt | Geometry |
|---|---|---|
| R1 | 11.10 kOhm | high_po, w = 1.41 um, l = 46.99 um |
| C1 | 71.7 pF | eight MIM, 66.78 um square, m3 and m4 stacked |
| C2 | 0.86 pF | two MIM, 14.55 um square, stacked |
| R3 | 35.7 kOhm | high_po, w = 1.41 um, l = 153.71 um |
| C3 | 0.28 pF | two MIM, 8.2 um square, stacked |

The pump output and wires add about 0.14 pF to C2, and the V-to-I and wires about 0.05 pF to C3. The preset divider was scaled with C1, so its source resistance of 2.4 kOhm keeps the 0.18 us time constant and the open-circuit tap stays at 0.875 V. The phase margin itself is judged by the loop model's phase_margin row, which fits the filter from an .ac run at each corner.

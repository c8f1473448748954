# Loop: phase margin under 55 degrees at tt and ss

The model bench finds these least phase margins over bands 0 to 31, the window 0.5 to 1.2 V and the ratios 7 to 14 at which the loop would lock:

| Corner | Least margin | Where | Crossover there | Margin at the centre | Gain spread |
|---|---|---|---|---|---|
| tt | 53.2 deg | band 11, 0.5 V, N 7.08 | 2.66 MHz | 60.0 deg at 1.93 MHz | 2.0 |
| ss | 43.1 deg | band 17, 0.5 V, N 7.00 | 2.52 MHz | 53.8 deg at 1.74 MHz | 2.35 |
| ff | 60.9 deg | band 3, 0.675 V, N 7.76 | 2.43 MHz | 64.3 deg at 1.83 MHz | 1.6 |

The cause is the spread of the loop gain, Icp KVCO/f, against the 1.5 that the filter was derived for:

- KVCO/f runs from 0.20 to 0.33 per volt in the lower half of the window and from 0.15 to 0.18 in the upper half at tt, and from 0.16 to 0.28 and 0.11 to 0.14 at ss. The V-to-I's input pair leaves its tail below about 0.65 V, so the slope at the bottom of the window is up to twice the slope above the preset level.
- The up current is 42.5 uA at 0.5 V and 47 uA at 0.85 and 1.2 V at tt, once the pump has settled.

The worst points are at the bottom of the window, where both effects raise the gain. At ss the whole window also sits lower on the curve, so even the centre misses. The fix lies in the V-to-I's shaping, which must hold KVCO/f between 0.2 and 0.3 per volt over each half, and in a filter re-derived from the measured figures with tools/filter_design.py. With the present spread, the filter shape with the zero at fc/10 and poles at 3 fc and 10 fc reaches only 48 to 50 degrees at its worst point.

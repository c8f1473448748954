# vco_v2i: KVCO/f fell across the window

The ring's frequency goes about as I^0.62, so a straight V-to-I gives KVCO/f of about 0.62/(I·Rv), which falls as vctrl rises. The first loop read 0.16 to 0.25 per volt on the bands between 0.8 and 1.2 GHz at tt (vco bench), and the upper half of the window fell below 0.2. The tail leaving saturation at the bottom of the window made the lower half steeper still.

A square-law NMOS from vctrl into the fold added slope at the top, but its current depends on mobility and threshold. In a DC sweep it lifted the upper half at ff and -40 °C almost three times as much as at ss and 125 °C, which moved the two corners apart instead of together. It was not kept.

We now add a second, smaller degenerated pair centred on a tap of the vref divider at 1.05 V (21 µA tails, 5.7 kΩ). It adds slope from about 0.85 V upward, and its span is a ratio of mirrored current and like resistors, so it holds over corners. The main pair runs at 80 µA a side into 4.5 kΩ, so its own span lies beyond the window and it does not compress at the top. The vco bench reports kvco_f_min_per_v and kvco_f_max_per_v as ln(f2/f1) over each half of the window, and the figures at each corner are in its run records.

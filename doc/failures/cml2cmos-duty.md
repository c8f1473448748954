# cml2cmos: duty cycle and sensitivity of the cross-coupled pair

With a weak cross-coupled pair (0.42 um devices) after the gain stage, the converter gave 44 % duty at 1.6 GHz with 0.075 V input amplitude on each side, and 48 % at 0.2 V (scratch deck, tt, kit inverter load). The self-biased gain stage is not symmetric for large signals, and its even-order distortion reached the output because the two halves were not forced to switch together.

A pair as strong as the second stage brought the duty to 49.6 to 50 % but then latched at 1.6 GHz with 0.075 V input, and at 0.8 GHz with 0.05 V. We settled on 0.7 of the second stage (0.7/1.4 um), which follows 0.05 V on each side at 0.8 and 1.0 GHz and gives 49.6 % with ring swing at 0.6 and 1.6 GHz. Corners and mismatch were not run on the converter alone.

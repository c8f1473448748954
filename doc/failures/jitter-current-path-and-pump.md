# jitter: the oscillator's current path and the pump miss the budget at ss

The jitter estimate (model.noise.jitter_report at ss, schematic) puts the integrated jitter from 10 kHz to 50 MHz at 60 ps at 0.81 GHz, against the 25 ps limit. The estimate takes every density from a .noise run of the block at its lock point and every sensitivity from a simulated run. The reference and divider edges are an assumed -150 dBc/Hz floor each. The filter values come from the .ac fit of loop_filter, which at ss missed its own 2° limit by 0.21°, so that limit was relaxed for this run.

| Source (rms ps) | 0.81 GHz | 1.03 GHz | 1.19 GHz |
|---|---|---|---|
| V-to-I and bias (iosc) | 56.5 | 52.5 | 52.0 |
| MASH 1-1 quantization | 17.4 | 9.3 | 12.4 |
| pump and bleed | 9.7 | 8.4 | 9.9 |
| ring devices, flicker | 1.8 | 2.2 | 1.8 |
| ring devices, white | 1.4 | 1.4 | 1.4 |
| filter R1 and R3 | 1.1 | 0.9 | 1.1 |
| reference and divider (assumed) | 0.2 | 0.2 | 0.2 |
| total | 60.0 | 54.0 | 54.5 |

The lock points were band 20 at 0.71 V, band 26 at 0.87 V and band 30 at 0.67 V, with KVCO/f of 0.14 to 0.20 per volt and a crossover of 1.5 to 2.0 MHz.

## Oscillator current path

iosc carries 0.94 nA/√Hz at 1 MHz, which gives L(1 MHz) of -73.7 dBc/Hz at 0.81 GHz against the -92 dBc/Hz budget. Most of it comes from the bias_beta core and the unit diode XNB, whose noise reaches the ring through the 69-fold mirror XNOF without a filter. The ring's own devices give only -102 dBc/Hz at 1 MHz. The fix is to filter I0 below 100 kHz (shorted until the band search starts) and to keep the unfiltered tuning current under 0.1 nA/√Hz at 1 MHz at ss.

## Pump

Averaged over the cycle in lock, the pump output carries 21.5 pA/√Hz at 1 MHz. The down source alone gives 37 pA/√Hz, the up source 29 pA/√Hz and the bleed 6.7 pA/√Hz. The up source is switched to the output for 34 % of the cycle and the down source for 12 %, because the reset pulse lasts 1.18 ns at ss and both sources run during it. Weighting the excess up time alone would give about 14 pA/√Hz. The 1:5 mirrors from the 10 uA reference multiply its noise power by 25, so a 1:1 reference mirror and a lower gm/ID in the sources remain the fix. A shorter reset would also cut the down source's share.

## Quantization

The modulator's own sequence and the closed form agree within 3 % at every target (17.4 against 16.9 ps at 0.81 GHz). With the current path and the pump fixed, quantization dominates the remainder, as the jitter budget expects.

The budget's row for quantization noise folded by pump mismatch is not estimated, because it needs the nonlinear loop rather than the linear transfers.

# vco: frequency drift with the band fixed exceeds the 3 % allowance

With the band and vctrl fixed, the oscillator follows the beta-multiplier current, which rises with temperature (the V-to-I output at the centre rose by about 23 % from 27 to 125 C and fell by 18 % at -40 C in a DC sweep at tt). The ring itself slows with temperature at a fixed current, but only by about half as much. A scratch deck at tt process with the real loads (bias_beta, vco_v2i, vco_ring, vco_band, cml_div23 and three cml2cmos, final sizes) gave these frequencies at vctrl = 0.85 V:

| Band | -40 C | 27 C | 125 C | 1.71 V, 27 C | 1.89 V, 27 C |
|---|---|---|---|---|---|
| 16 | 0.826 GHz (-6.2 %) | 0.880 GHz | 0.913 GHz (+3.7 %) | -1.5 % | +1.5 % |
| 26 | 1.158 GHz (-4.4 %) | 1.211 GHz | 1.230 GHz (+1.6 %) | -1.4 % | +1.4 % |

A calibration at 125 C followed by cooling to -40 C moves band 16 by 9.5 %, which is more than the half-span of a band. The ring would need a current with about half the temperature coefficient of the beta multiplier. We looked at two cheap sources for part of the fixed share, a Vgs difference of regular and lvt devices over a poly resistor and a resistor of the other poly type in the multiplier. The first changed the spread over corners in the wrong direction in a DC check, and xhigh_po has a negative coefficient that would make the drift worse. Neither was put in, and the drift stands as listed.

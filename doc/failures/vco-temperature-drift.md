# vco: frequency drift with the band fixed exceeds the 3 % allowance

With the band and vctrl fixed, the oscillator follows the beta-multiplier current, which rises with temperature (the V-to-I output at the centre rose by about 23 % from 27 to 125 C and fell by 18 % at -40 C in a DC sweep at tt). The ring itself slows with temperature at a fixed current, but only by about half as much. A scratch deck at tt process with the real loads (bias_beta, vco_v2i, vco_ring, vco_band, cml_div23 and three cml2cmos, final sizes) gave these frequencies at vctrl = 0.85 V:

| Band | -40 C | 27 C | 125 C | 1.71 V, 27 C | 1.89 V, 27 C |
|---|---|---|---|---|---|
| 16 | 0.826 GHz (-6.2 %) | 0.880 GHz | 0.913 GHz (+3.7 %) | -1.5 % | +1.5 % |
| 26 | 1.158 GHz (-4.4 %) | 1.211 GHz | 1.230 GHz (+1.6 %) | -1.4 % | +1.4 % |

A calibration at 125 C followed by cooling to -40 C moves band 16 by 9.5 %, which is more than the half-span of a band. The ring would need a current with about half the temperature coefficient of the beta multiplier. We looked at two cheap sources for part of the fixed share, a Vgs difference of regular and lvt devices over a poly resistor and a resistor of the other poly type in the multiplier. The first changed the spread over corners in the wrong direction in a DC check, and xhigh_po has a negative coefficient that would make the drift worse. Neither was put in, and the drift stands as listed.

## Compensation

The vco_drift bench fixes the band that the search picks at one temperature and supply extreme (nearest to the target at the preset level) and finds the control voltage that the target needs at each other extreme, for 0.8, 1.0 and 1.2 GHz. On the first-loop oscillator it gave a least margin of -435.8 mV to the 0.5 to 1.2 V window at tt, and band 20 at the preset moved by -8.3 % at one extreme (doc/runs/vco-drift-first-loop-tt.txt).

We now mix the fixed share from 81 % beta-multiplier current and 19 % of the pnp's Vbe over a high_po resistor, held by a small amplifier, and the pump's 50 µA reference is the same mix. The core of bias_beta is cascoded, so its outputs move by about 0.3 % over supply. With this the drift bench gives a least margin of 77.7 mV at tt, 152.3 mV at ss and 221.0 mV at ff. The band at the window centre still moves by up to -2.9 % at tt, -3.6 % at ss and -2.9 % at ff, each at -40 °C and 1.71 V, against the ±2 % that the oscillator budget allows.

Two effects remain.

- The ring's common node iosc follows vdd, by about 175 mV over the supply range, and the fixed share's output resistance turns that into about 1.8 % of current. A cascode under the ring does not fit at ss, where iosc falls to about 0.3 V at 2 mA and 1.71 V. The fixed share was made regular and 2 µm long, which cut the effect by about 40 %. A 4 µm version gained another third but put about 140 pF on the filter node.
- A linear mix of the two currents cannot follow the ring's need, which rises faster with temperature when hot than when cold, so both temperature ends sit 1 to 2 % below 27 °C.

The resistor of the CTAT share cannot take the other poly type to bend the curve, because xhigh_po's negative coefficient flattens the CTAT current into a maximum near 27 °C. The beta multiplier's own resistor also sets the CML tails, whose rows must not move.

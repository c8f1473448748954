# cml_div23: no margin at the top of the range at ss

With the self-oscillation frequency set to 0.49 GHz by eq. 7 of the geometric analysis (245 fF of MIM on each latch output, 290 fF in all), the divider bench passed at every corner but the ss corner stopped dividing at 1.34 GHz, only 3 % above the 1.3 GHz row. At tt the cell divided from the 0.36 GHz sweep floor to 1.71 GHz, so the usable range sat well below the one we need.

The node capacitance sets the latch time constant, and at ss the load poly is 19 % higher while the devices are slower. A large input (300 mV differential) also moves the working range away from the small-signal picture of a sensitivity minimum at twice the self-oscillation frequency.

We cut the explicit capacitance to 166 fF a node, which puts the eq. 7 self-oscillation at 0.68 GHz. The ss corner now divides from 0.48 to 1.80 GHz, tt from below 0.36 to 2.41 GHz and ff from below 0.36 to at least 2.79 GHz, the end of that sweep. The failing case was one signoff sim run of the divider bench at ss on the schematic.

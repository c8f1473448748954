# cml_div23: first sizing never self-oscillated

The first cell had 4 um data pairs, 6 um regenerative pairs and alpha = 0.6. It divided correctly at tt from below 0.4 GHz to 2.2 GHz, but with the input burst removed the ring settled to its balanced point and stayed there, with 2 mV left between op and on after 20 ns. Raising alpha to 1 and 2 with the same pairs did not start it either.

The cause is the loop gain of eq. 14 of the geometric analysis. For n = 2 only the regenerative pair counts, and at the replica swing of 0.34 V its gm times R came to about 1.07 before the output loads, so the balanced point was stable. The cell worked as a plain static divider, and the sensitivity minimum that the design targets near 1 GHz did not exist.

We widened the regenerative pair to 12 um and the data pair to 8 um, raised the swing to 0.38 V and set alpha to 0.78. The sizing script now gives a loop gain of 1.4 at tt, and with the capacitors of that time the cell oscillated by itself at 0.59 GHz at tt in the divider bench. The failing cases were scratch runs at tt only (ngspice, schematic, 80 ns after a decaying 1 GHz burst).

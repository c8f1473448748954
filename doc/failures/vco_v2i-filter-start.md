# vco_v2i: filter node too slow to settle before the band search

With the fixed share made regular and 2 µm long, the mirror gates on vbf grew to about 40 pF, and in a version with the fixed share 4 µm long to about 140 pF. The 20 µA bias input then needs 1 to 3.5 µs to charge them, even with the filter resistor shorted by preset, because the diode slews the node with its own current. The band search counts from 1.2 µs after enable, so its first trial would see a current still rising.

We took the bias input to 100 µA (ten mixed units from bias_beta, fixed share 13.8 units of the input diode) and kept the fixed share at 2 µm. The iosc_start bench, which enables the bias with preset asserted and iosc held at 0.5 V, finds the current within 0.5 % of its final value 0.30 µs after enable at tt, and a step of -0.14 % when preset falls. The 4 µm version was dropped.

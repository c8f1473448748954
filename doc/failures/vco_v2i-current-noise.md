# vco_v2i: oscillator current noise far over budget

The first V-to-I mirrored the 20 µA bias input 69 times into the fixed share and the tuning current 14.5 times, both unfiltered. A scratch .noise run of the first-loop bias and V-to-I, set up as the iosc_noise bench is, gives 0.97 nA/√Hz at 1 MHz at ss against 0.1 nA/√Hz, and most of it is bias_beta noise multiplied by the fixed share's mirror.

We now take the fixed share and every tail of the V-to-I from one gate, vbf, behind a 600 kΩ high_po resistor. The mirror gates (about 40 pF) make the capacitor, so the pole lies near 7 kHz. A switch driven by preset shorts the resistor, so vbf settles within the start-up time and holds its value when preset falls. The tuning path itself is not filtered. It runs at 80 µA a side into a 3.6 times mirror in place of 20 µA into 14.5 times.

Two further sources showed up once the bias noise was gone.

- The resistor's own noise at vbf falls with R·C, and with 300 kΩ and about 18 pF it still reached the ring through the fixed share's gm. At ff the total was then 0.103 nA/√Hz in the same scratch run.
- The PMOS fold and the tuning mirror were 1 µm long, and the tuning path's own noise was about as large as the fixed share's (0.058 against 0.061 nA/√Hz at tt in scratch runs with one path or the other cut off).

We doubled the resistor, made the fold and the tuning mirror 2 µm long and made the fixed share regular and 2 µm long (for its output resistance, see vco-temperature-drift.md). The iosc_noise bench then reads 0.061 nA/√Hz at tt, 0.060 at ss and 0.063 at ff.

The larger gates first made the filter node slow to start, which is described in vco_v2i-filter-start.md.

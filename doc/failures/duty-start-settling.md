# duty: slow start of the open oscillator

The first duty deck started the ring as the vco bench does, with p1 at vdd and n1 at 0.5 V. The operating point then charged the coupling capacitors of the buffer, the dummy and the prescaler to an unbalanced level, and the buffer inputs needed about 40 ns (370 kOhm and 100 fF) to recentre. At tt on band 16 the spine end read 73.6 % after 3 ns, 55.1 % after 50 ns and 50.1 % only after 200 ns, which at about 0.9 s of CPU per simulated ns does not fit a run.

We now start every ring node at the running mean of the end bands (a parameter set from the first two short runs) and pull stage 1 apart by 0.1 V. The spine end then reads within 0.05 % of its settled duty from the third cycle on.

A second slow state remains. The oscillator bias (ib_vco, loaded by the large fixed mirror in vco_v2i) drifts for tens of ns after a start, and the frequency falls by 2 to 4 % over the first 50 to 100 ns. Secant steps on vctrl from 3-period runs therefore wandered by several percent at tt and did not converge. The deck now picks the band from short runs, steps vctrl once at KVCO/f = 0.2 per volt, and judges the frequency at the spine end over the duty window itself, with up to two reruns and the drift carried to the next target. The closed loop removes this drift in the product, so it belongs to the bench, not to the block.

These figures come from scratch decks at tt (ngspice, schematic) and from signoff sim at ss and ff with two samples each.

# duty: slow start of the open oscillator

The first duty deck started the ring as the vco bench does, with p1 at vdd and n1 at 0.5 V. The operating point then charged the coupling capacitors of the buffer, the dummy and the prescaler to an unbalanced level, and the buffer inputs needed about 40 ns (370 kOhm and 100 fF) to recentre. At tt on band 16 the spine end read 73.6 % after 3 ns, 55.1 % after 50 ns and 50.1 % only after 200 ns, which at about 0.9 s of CPU per simulated ns does not fit a run.

We then started every ring node at the running mean of the end bands and pulled stage 1 apart by 0.1 V. That removed the coupling error, but the frequency still fell by several percent over the first 50 to 100 ns, so the deck searched vctrl with long runs and took about 250 s of CPU a mismatch sample at ff.

The remaining drift comes from the ring's foot. With the ring nodes held at their mean, the operating point puts iosc near 0.4 V, while the running ring holds it near 0.7 V. The jump at the start couples through the overlap capacitance of the 690 um output device in vco_v2i into ib_vco, whose gate carries several pF behind a 20 uA diode, and the ring current then recovers over some 60 ns. In a scratch run at ff (band 0, 0.85 V) the period moved from 1.14 ns to 1.26 ns over 60 ns.

The deck now also starts iosc at its running mean from the end bands. The period then holds within 0.2 % from the first cycle, and the spine-end duty settles within about 10 periods to within 0.1 % of the value that a 90 ns run reaches. Each duty run is therefore 10 settling periods and 8 measured ones, and it checks its own frequency, so no separate search runs are needed. The closed loop removes this drift in the product, so it belongs to the bench, not to the block.

A second cost was the operating point itself. The sparse solver's dynamic gmin stepping fails on this deck and the true gmin stepping that follows took about 12 s at ff. KLU with plain gmin stepping (gminsteps=10) takes about 2 s and, in a scratch run at ff, gave the same spine-end edges within 1 ps.

# lock bench: modulator unknown at the first div edge at ff

The first sign-off run of the lock bench at ff stopped in the ten-cycle transistor run. The ratio record's first line read `1.269950000000e-10 x`, and the lock measurement refused it as garbled. At ff the divider gives a div edge from its power-up state 0.13 ns into the run, and the modulator's asynchronous reset only fell at 0.25 ns, so its flops were still unknown at that edge. At tt the same edge came at 0.27 ns, inside the reset, which is why the earlier runs passed.

The reset now falls at 20 ps, before any div edge can come. The measurement still refuses an unknown ratio anywhere in the record.

The next run at ff showed a second effect of the same start-up edges. The measurement pairs the first reference edge with the div edge nearest to it, and at ff the start-up edge 3.5 ns before it was nearer than the real one 3.9 ns after it. The ten-cycle check then read the extra lag as growing by 2.9 ns, although it shrank from 3.9 to 3.3 ns. The bench now drops div edges ahead of the first reference edge before pairing, in the settling run and in the transistor runs alike.

# mash11: reset missed at time zero in the testbench

The first Icarus run of the modulator testbench reported an unknown ratio during the opening reset. We had declared rst_n with an initial value of 0, and a declaration initializer gives no negedge event, so the asynchronous reset of mash11 never fired and the flops stayed at x.

We now start rst_n high and let the first vector drive it low, which gives a real falling edge. The unknown-value check caught the problem, and the RTL itself was not changed.

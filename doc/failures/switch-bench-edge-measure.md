# switch: spine delay measure picked the previous edge

The first tt run of the switch bench stopped on its own measure check. We had timed the spine end with trig and targ both given td = 50 ns, and the spine delay (about 0.4 ns) is longer than the time from 50 ns to the next PLL falling edge, so the target found the falling edge of the previous cycle and the delay came out negative.

The bench now finds each edge with a `when` measure whose td is the instant of the edge before it, and reports the duty cycle of one steady period at the spine end instead of two delays.

# clk_switch: reference a cycle late at power-up once en came from a flop

When en became a falling-edge flop with rst_n as its asynchronous set, the switch bench's power-up under pll_ctrl read 42.47 ns at tt, 42.59 ns at ss and 42.38 ns at ff, against at most 40 ns for switch_powerup (doc/runs/switch-reset-in-lock.txt). The earlier en, a flop ANDed with a term of rst_n, fell at the release of reset itself and gave 32.47 ns.

en now falls about 0.35 ns after the first falling reference edge after the release. en low with sel_pll low set only the first reference-side flop, and the second one, which samples on the falling edge, had just missed that edge, so it took the set first flop a full reference cycle later.

en low with sel_pll low now sets both reference-side flops. pll_ctrl only ever lowers en just after a falling reference edge, so the set of the second flop lands in the reference's low phase and the clock gate cannot pass a runt. Every other way of lowering en (disable, loss of lock, release after a reset in lock) comes after the hand-over has already set both flops, except a PLL clock that stopped while selected, which now gets the reference one cycle sooner. The figures after the change are in doc/runs/switch-reset-in-lock.txt.

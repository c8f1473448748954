# pll_ctrl: en fell before the switch had taken the reference

en was CTRL.enable itself. It was high from reset and fell with the enable write, a reference cycle before sel_pll, and a loss of lock lowered sel_pll but never en. The clock switch clears its PLL-side enable flops only on PLL edges or while en is low, and en low also stops the oscillator. Three faults followed:

- A disable in lock cleared the PLL-side flops while the PLL clock could be high, so the spine carried a cut pulse.
- At power-up en was high from reset, so with the oscillator not yet running the PLL-side flops kept whatever state they powered up in, and the reference could stay off the spine.
- A PLL clock that stopped while selected kept the PLL-side flops set, so the spine had no clock at all.

The switch bench hid all three, because its power-up case drove en low from an ideal source for 50 ns and its hand-overs never touched en. The logic bench looked only at the registers and the loop. With the old en on the switch bench under pll_ctrl (doc/runs/switch-rows-broken-tt.txt, schematic, tt) the reference reached the spine at 50.7 ns after power-up, a disable cut a 215.3 ps pulse, and after a stop the reference came back only when the PLL clock restarted, 272.2 ns later.

Every way out of the running loop now goes through HANDOVER: sel_pll falls, en stays high for three reference cycles, then en is held low for at least two cycles in OFF before the bias wait. en is set by rst_n and held high through reset, and it falls when rst_n rises. While en and sel_pll are both low the switch sets its first reference-side flop, so the reference reaches the spine one reference cycle sooner after the clear. The switch bench now has a second switch and spine driven by pll_ctrl in co-simulation (rtl/pll_ctrl_switch_cosim.sv), with its own rows switch_disable and switch_stopped, and the power-up row is judged on that switch.

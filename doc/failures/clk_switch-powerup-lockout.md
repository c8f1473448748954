# clk_switch: reference locked out at power-up without the clear

We ran the power-up case of the switch bench with en held high on the second instance, so the PLL-side enable flops had no asynchronous clear while the PLL clock stayed parked low and both flops started at 1 (.ic). The reference never reached the spine end, and the ref_start measure failed as it should. The flops can only clear on PLL clock edges, and the reference side stays gated off for as long as the PLL enable is high.

The clear is now taken from en. While en is low the first flop's master is forced through a NAND and each slave output through a NOR, so both flops read 0 within a gate delay. With en low in the bench the reference arrives at the spine end at 22.5 ns at tt. The run without the clear was a 120 ns schematic run at tt only.

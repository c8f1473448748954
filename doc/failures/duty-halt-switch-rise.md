# Duty bench halted before the switch output's last rise

To cut the duty bench's CPU, each duty run was first halted once the spine end (clk_out) had risen 9 times after the 10 settling periods, on the reasoning that the buffer (clk_pll) and the switch output (clk_mux) lead the spine end and so have their rises earlier. At tt all 16 samples ran through. At ss all 16 samples stopped with "error: duty: rise 9 missing at node 2", so the row had no value.

## Cause

Every node counts its rises from the end of the settling periods (td of the measures). When a rise of clk_mux falls just before that instant and the matching rise of clk_out just after it, clk_out counts that edge and clk_mux does not. The 9th counted rise of clk_mux is then one period later than the 9th of clk_out. In every ss sample it was clk_mux that lacked its rise, while clk_pll had all of its rises, and at tt no node lacked one.

## Fix

The halt now waits until each of the three nodes has its 9th rise after the settling periods. The run's stop time is unchanged, so a run in which a node never gets there still ends at its old length and fails as before.

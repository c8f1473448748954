# Lock bench: div high at time 0 reaches the co-simulation as an edge

With the extracted CML cell and the DC-coupled div converter, the lock bench at ss stopped on "transistor_ratio.txt:1: expected 'time_s ratio', got '0.000000000000e+00 x'" (`signoff sim signoff/pll.toml lock --corner ss -j 1`, commit 9876f8e). Its rows at tt and ff were met.

## Cause

The DC-coupled converter follows mop - mon from the operating point, and at ss latch 3 of the CML cell started with mo set, so div sat at 1.69 V at time 0. The bridge into pll_ctrl's co-simulation stepped from x to 1 at time 0, which the shell recorded as a div edge while the ratio was still unknown. With the old AC-coupled converter div had started low in every earlier run.

## Fix

The transistor run now starts latch 3 with mop 0.4 V below mon, so div starts low (.ic in benches/lock.py). The same command on the working tree that became commit 0e42f4c met every lock row at ss.

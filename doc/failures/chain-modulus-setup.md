# div_chain: modulus input reaches mit after the rise of o

## Failure

Row chain_modulus_setup asks mit, the gate of latch 3's modulus switch in the CML cell, to settle before the rise of o that takes it. With the CML cell extracted the chain bench gave -39.7 ps at tt, -78.2 ps at ss and 2.3 ps at ff at the clamp lane (commit a05cc18). Every div period was still right, because latch 3 opens only on the clock fall after that rise.

mi1 moves on a fall of clk2 and must reach mit within the low phase of o, one input period at the clamp (588 ps at tt, 714 ps at ss). From the bench's waveforms of the ss clamp lane, with a scratch script and not in the bench, the path splits as follows (the after column is the fixed chain).

| Part of the path at ss | Before | After |
|---|---|---|
| fall of o to fall of clk2 (cml2cmos and its load) | 401 to 429 ps | 403 to 432 ps |
| fall of clk2 to mi1, mi1 rising | 236 ps | 94 ps |
| fall of clk2 to mi1, mi1 falling | 161 ps | 116 to 119 ps |
| mi1 to mit (the cell's two buffers), rising | 127 to 129 ps | 140 ps |
| mi1 to mit, falling | 131 to 133 ps | 125 to 128 ps |

The converter takes more than half of the window, and the modulus flop of tspc_div23 took a third of it for a rising mi1. Its slave was a precharged stage, a clocked inverter and an output inverter, so a rising mo came three stages after the clock edge. The two earlier attempts (buffers for the mi wire inside the cell, a wider output stage in tspc_div23) are in doc/failures/chain-slow-lane-divout.md.

## Fix

The launch edge stays where it was. An earlier edge would put the move of mi1 inside latch 3's sampling phase of the cycle before, and the row times mi1 from the clk2 fall that moved it. The change is in the flop and in the load on clk2.

- The modulus flop holds both forms of D through the clock-high phase, xm = !(o & mi) from the old first stage and xn = o & mi from a second clocked stage on qb and mib. On the falling edge xm low pulls mo up through one clocked stack, and xn low raises ym, which pulls mo down. mo rises one stage after the edge and falls two stages after it. When D is 0, as in most clock periods, the pull-up stays off, so mo has no glitch.
- mo has no static driver while clk is high and holds its level on about 25 fF. In the bench's 0.35 GHz lane at ss it stayed within 20 mV of its rail between edges, apart from kicks of up to 0.12 V from the clock device next to mo (same scratch script).
- Cell 2's state flop is clocked through a buffer in div_chain, so clk2 carries only the modulus and swallow flops. The swallow flop stays on clk2 itself, because it samples the mo that the same edge replaces, and the buffer would shorten that hold time.
- The swallow flop's input devices on mo are halved. It samples mo a clock period after mo settles.
- div_ext puts out r3b and mi2b beside mi2, so the cells lose their own run and mi inverters, and the chain has 8 transistors more than before rather than the 18 of the first form of the change (commit 3b8713c). The chain bench took 1.8 %, 0.4 % and 6.4 % more CPU time at tt, ss and ff than before the change, one run each on a shared machine (doc/runs/modulus-attempt3.txt).

Note that cell 2's state now moves one buffer delay after the rise of clk2. The bench times cell 2's sampling instant from the rise of clk2, so its settle_margin_ps is short by that delay.

## Results

`signoff sim signoff/pll.toml chain --corner C -j 1`, extracted CML cell, commit 0833d0e (after) against a05cc18 (before).

| Corner | mit_setup_ps before | after | rising after | falling after | wrong periods after |
|---|---|---|---|---|---|
| tt | -39.7 | 56.7 | 72.5 | 56.7 | 0 |
| ss | -78.2 | 39.7 | 56.9 | 39.7 | 0 |
| ff | 2.3 | 73.0 | 86.8 | 73.0 | 0 |

The gain is in the flop. The converter is no faster, because the wider clock devices of the new output stage take back what the buffered state clock saved, and a rising mi1 passes the cell's buffers 12 ps slower, since mo now rises through a two-high stack. In scratch runs of 150 input periods of the clamp lane at ss, the buffered state clock was worth about 12 ps of setup. The falling edge now sets the figure at every corner. Every figure of the runs is in doc/runs/modulus-attempt3.txt.

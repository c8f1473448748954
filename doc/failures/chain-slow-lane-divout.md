# div_chain: AC-coupled modulus converter trips in the slow lane

At 0.35 GHz the chain gave wrong div periods at every corner. The converter behind mop and mon (xdivout, a cml2cmos) was AC-coupled with a 44 ns time constant, while mo is a pulse once per div period (duty 1/7 to 1/14). The coupled level settles to the average of mo, so at idle the converter's input sat only 60 to 110 mV from its threshold. While o rises in the slow clock crossing, mop - mon bumps 0.12 to 0.14 V toward zero, and that bump tripped the converter. At commit 653d6b7 (old CML cell) the chain bench gave 1, 1 and 11 wrong periods of 65 at tt, ss and ff, and a modulus setup at mit of -1.7, -48.8 and 21.4 ps at the clamp.

## Fix

We replaced xdivout with a DC-coupled converter, cml2cmos_dc. An nMOS pair with resistor loads takes mop and mon at their own levels, a second nMOS pair with a pMOS mirror turns the result into one rail-to-rail node, and two inverters drive div. Nothing in it holds a charge that follows the duty of mo, so the idle input stays the full -0.37 V of the CML swing from the threshold.

The device comments give the reason for each size. Counting its bias branch it draws ten units of about 28 µA at tt. No committed bench measures its delay or current on its own yet.

The modulus output stage of tspc_div23 was widened as well (mo inverter 2/4 µm in place of 0.65/1.3 µm, xnm3 1.6 µm, xpm3c and xpm3y 3 µm), because mo now drives about 20 fF of mi wire, the CML cell's mi buffer and the swallow flop within half an o period at the clamp.

## Results

We ran the chain bench after the change, `signoff sim signoff/pll.toml chain --corner C -j 1 --out build/signoff/pll.sim.chain.C`, schematic, commit 88bc103 with the resized CML cell. At ff every row was met.

| Quantity at ff | Value |
|---|---|
| Wrong div periods at 0.35, 0.75, 1.3 and 2.1 GHz (of 65 each) | 0, 0, 0, 0 |
| Modulus setup at mit, clamp, rising and falling | 62.3 ps, 115.6 ps |
| mi to mit, clamp | 47.6 ps |
| Ratio settled before the earliest cell takes it, clamp | 539.8 ps |

At tt and ss the bench's check then stopped with "the applied ratios never run through the player's sequence". Each lane held exactly the judged periods and the one before them, and relied on a div edge in the first input period, which the old converter gave on the start-up rise of mo. The DC-coupled converter follows mop - mon from the operating point, where latch 3 may start with mo set, and then div has no rise in the first period. The lanes now run one longest div period more (726 input periods). With that, `signoff sim signoff/pll.toml chain --corner C -j 1` at commit 9876f8e, with the CML cell extracted, gives no wrong period in any lane at tt, ss and ff, and a modulus setup of -39.7, -78.2 and 2.3 ps at the clamp. The remaining delay is in the o to clk2 converter, the TSPC modulus flop and the CML cell's mi buffers, and the setup row stands in signoff/pending.

The third attempt, which meets the row at tt, ss and ff, is in doc/failures/chain-modulus-setup.md.

# Loop: phase margin read from averaged oscillator gain

The model bench took KVCO at each judged point as the slope of the tuning table's segment, 175 mV wide. At ss the tuning curve is steepest just above 0.5 V, so the segment slope read about 10 % low there and the least margin printed as 56.3° when the loop at band 19 or 20 near 0.55 V had about 2.5° less. The divider's delay (0.37 ns at ss) was also left out of the open-loop gain, which costs another 0.3° at 2 MHz.

The model bench now judges every band every 50 mV of the window, reads the slope 25 mV either side of the levels near the least margin, and carries the divider delay in every open-loop gain (`model/linear.py`). With the pump of the time (five 10 µA units) it read 54.93° at ss at band 20, 0.5 V (204.2 MHz/V against the segment's 194.2 MHz/V), with the table's levels still the only judged points. The margin optimum of the filter lies at a lower loop gain, so the pump went down to four units (40 µA) and the bleed to 0.8 of a unit, which keeps the lock lag. The least margin at ss is then 58.21° at band 19, 0.55 V (210.7 MHz/V local against 189.3 MHz/V by the segment), and the jitter estimate 16.20 ps. Both runs are `signoff sim signoff/pll.toml model --corner ss -j 1` on the schematic, the first on the working tree after commit 517458f with the new margin search, the second after commit f55d9dc with the four-unit pump.

# chain: ratio bit 0 settles after cell 1 takes it

## Failure

The chain bench at tt (`signoff sim signoff/pll.toml chain --corner tt`, schematic) gave no wrong period at 0.6 and 0.75 GHz but 16 at 1.3 GHz and 32 at 1.6 GHz. At ss it gave 32 at both 1.3 and 1.6 GHz. Every wrong period followed a change of r0 and was off by one input period in the direction of the previous r0, so cell 1 had taken the old bit. At 1.3 GHz only the 0 to 1 changes failed. Cells 2 and 3 and the range extension were right in every period, the 7 and 8 crossings included.

The flops clocked on the rising edge of div settle r0 at the cell about 324 ps after the edge (dfxtp_1, buf_2 and 10 fF). Cell 1 decides the swallow in its end-of-cycle latch, which opens about 35 ps after the div edge at 1.6 GHz and closes half a VCO period later, because mop rises half a period after op and the converter adds about 80 ps. The bench reported settle_margin_ps = -288 at tt. The TSPC cells take their bits about 1.0 and 1.2 ns after the edge, so r3..r1 were never at risk.

## Fix

The divider is unchanged. The modulator (rtl/mash11.sv) now puts out bit 0 from a flop clocked on the falling edge of div, loaded with the bit 0 that the rising-edge flops will load at the next rising edge. For the period that starts at div edge k, r3..r1 change shortly after edge k, while r0 has been stable since the falling edge of div in period k-1. It changes again after the falling edge in period k, to the next period's bit. The chain bench does the same: xflop0 is clocked by div through a kit inverter and takes the player's word, which is one period ahead of the rising-edge flops.

The measurement (benches/chain_check.py) follows this timing:

- The ratio applied in period k is r3..r1 read in the middle of the period and r0 read halfway from edge k to the falling edge of div. A reading of r0 later in the period would see the next period's bit.
- r0 must settle (its last mid-rail crossing after the falling edge of div in period k-1) before the cell 1 sampling instant after edge k. This is bit0_margin_ps.
- r3..r1 must settle (their last crossing after edge k) before the earlier of the cell 2 and cell 3 instants in period k. This is upper_margin_ps.
- settle_margin_ps is the lesser of the two at the clamp lane (1.6 GHz), over the 65 judged periods.

The sampling instants keep their definitions. One search was mended. Cell 1's instant is found from the mop rise that made the div edge, and we used to take the last mop rise before the edge. At ff and 0.6 GHz mop - mon rises slowly and the converter switches a few ps before it crosses zero, so that search found the previous period's rise and put the instant 22 ns early. We now take the last mop rise before div falls. The tt and ss figures did not change.

## Results

We ran `signoff sim signoff/pll.toml chain --corner tt`, and the same with `--corner ss` and `--corner ff`, on the schematic with the CML bias from bias_beta. Every lane checked 65 periods and 64 transitions, and no period was wrong at any frequency or corner. The margins are those of the 1.6 GHz lane.

| corner | wrong periods at 0.6, 0.75, 1.3, 1.6 GHz | settle_margin_ps | upper_margin_ps | bit0_margin_ps | settle_ps | bit0_settle_ps | sample_cell1_ps |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0, 0, 0, 0 | 727.3 | 727.3 | 3078.1 | 325.3 | 332.3 | 38.1 |
| ss, 1.71 V, 125 C | 0, 0, 0, 0 | 615.3 | 615.3 | 2771.1 | 447.0 | 466.0 | -65.9 |
| ff, 1.89 V, -40 C | 0, 0, 0, 0 | 788.5 | 788.5 | 3249.6 | 250.2 | 254.4 | 102.5 |

settle_ps is the last move of r3..r1 after the rising edge and bit0_settle_ps that of r0 after the falling edge. r3..r1 now set the margin at every corner, through the TSPC cells (sample_cell2_ps is 1039 to 1062 ps). At ss the cell 1 latch opens 66 ps before div crosses mid-rail, because the converter on mop is slower there, so no flop on the rising edge of div could have met it.

Note that r0 now changes while div is still in the period that uses it. From the same waveforms, with a scratch script and not in the bench, we found that r0 moves at least 795 ps (ff, 1.6 GHz) after the cell 1 latch closes, so there is no hold hazard. The bench does not report this figure.

# cml2cmos: delay on the modulus path moves with the ratio

In the tt chain run (scratch copy of benches/chain.sp) the delay from the zero crossing of mop - mon to the mid-rail crossing of div moved between 52 and 82 ps at 0.6 GHz and between 71 and 92 ps at 1.3 and 1.6 GHz as the ratio sequence ran. That is 20 to 30 ps of div edge movement that follows the modulator's pattern, against 3 ps allotted to the pump, filter, reference and divider together in the jitter budget.

The likely cause is the AC coupling. The modulus output is a pulse one VCO period wide once per div period, so the level that the 44 ns coupling network settles to follows the recent ratios, and the converter's threshold moves within the pulse edge. This has not been confirmed or mended. A DC-coupled modulus path would be the first thing to try.

The modulus path now goes through cml2cmos_dc, which is DC-coupled (see the note on the slow-lane miss), so no level in it follows the ratio pattern. The remaining movement of the div edge has not been measured with a committed bench.

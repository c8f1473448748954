# chain: ratio bit 0 settles after cell 1 takes it

The chain bench at tt (`signoff sim signoff/pll.toml chain --corner tt`, schematic) gave no wrong period at 0.6 and 0.75 GHz but 16 at 1.3 GHz and 32 at 1.6 GHz. At ss it gave 32 at both 1.3 and 1.6 GHz. Every wrong period follows a change of r0 and is off by one input period in the direction of the previous r0, so cell 1 took the old bit. At 1.3 GHz only the 0 to 1 changes failed. Cells 2 and 3 and the range extension were right in every period, the 7 and 8 crossings included.

The flip-flops clocked by div settle r0 at the cell about 324 ps after the div edge (dfxtp_1, buf_2 and 10 fF). Cell 1 decides the swallow in its end-of-cycle latch, which opens about 35 ps after the div edge at 1.6 GHz and closes half a VCO period later, because mop rises half a period after op and the converter adds about 80 ps. The bench reports this as settle_margin_ps = -288 (latch opening less settling). The TSPC cells take their bits about 1.0 and 1.2 ns after the edge.

This is not mended in the divider. In scratch runs (1.3 and 1.6 GHz, at tt and at the ss transistor corner at 1.71 V and 125 C with nominal passives) we clocked the r0 flop from div through a kit inverter, so r0 changes after the falling edge of div, and fed it the ratio for the following period (the player's word is one period ahead of the flops). Every period was then right at both frequencies and both corners. That scheme needs the modulator to put out each ratio one period early, with only bit 0 taken on the falling edge, or else cell 1 must take p later in its cycle. Neither is in the project yet.

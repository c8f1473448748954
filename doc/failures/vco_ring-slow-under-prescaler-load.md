# vco_ring: top band too slow once the prescaler loaded stage 1

The first ring had 8 um / 16 um inverters at L = 0.3 um (nfet) and 0.35 um (pfet), latches at half strength, and a 4 fF bank LSB. With cml2cmos converters on all three stages it reached 1.29 GHz at tt on band 31 at 1.2 V, but the full vco bench at ss gave only 1.09 GHz there. Replacing the stage 1 load by the real cml_div23 then cost another 15 % at tt (1.29 to 1.09 GHz). The prescaler's clock input presents roughly 100 fF through its coupling capacitor, against about 15 fF for a cml2cmos.

We moved the ring nfets to the shortest length, cut the latches to 3/8 of the inverter strength and raised the ring current by 1.3 times (18 tuning units and 86 fixed units in vco_v2i). Band 31 at 1.2 V then reached 1.30 GHz at ss and 1.54 GHz at tt. We also raised the bank to a 7.5 fF LSB, later reshaped as below, so that band 0 at 0.5 V stays near 0.72 GHz at ff.

The failing figures come from the vco bench at ss (signoff sim, schematic) and from scratch decks at tt, ss and ff on bands 0, 30 and 31 only. A 0.3 um nfet ring with the same current was slower by 12 % at tt and was not run at the corners.

The prescaler's clock input was later cut to about 27 fF (narrower tail devices), and the tt top band rose from 1.54 to 1.75 GHz. We then took the ring current back to 0.8 times (14.5 tuning and 69 fixed units) and shrank the bank, because the lighter load made the top step at ss exceed 5 %. The loads in the vco bench are the real cells, so the bench must be rerun whenever cml_div23 or cml2cmos changes.

# pll_ctrl: band search can end one band above the nearest

The logic bench's FREQ-write case first required the band whose preset frequency is nearest the target. With a scratch loop model whose bands are 1.5% apart, a target of 1.1 GHz gave band 24 where band 23 was nearest. Band 24 had a true 64-cycle count of 64.98, which read 64 at the phase it met, so its bit was kept. The final pair was then bands 24 and 25 (260 and 264 counts of 256), and band 23 (256.04) was never counted.

The search is as specified. A 64-cycle trial reads the floor or the ceiling of the true count, so a band up to 1/64 above the target passes as "at most 64". The chosen band is then within the larger of half a band step and 1.6%, plus 0.4% for the final count, of the target. With the planned steps of up to 5% this stays inside the 2.9% that the architecture allows for calibration, and with steps under 3.2% the bound is 2.0%.

The bench now accepts the nearest band within the final count's resolution, and any band from the target up to 1/64 (plus that resolution) above it. between_bands still requires the upper band for a target 70% of the way up a step.

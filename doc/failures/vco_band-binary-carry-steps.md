# vco_band: carry steps above 5 % with exact binary capacitors

With exactly binary MIM capacitors (7.5 fF LSB) the tt run of the vco bench gave a 5.6 % step from band 23 to 24 and 5.2 % from 15 to 16, while ordinary steps were 2 to 3 %. Toggling each bit alone showed the LSB worth only 70 % of its share of the MSB in 1/f. Every open switch leaves a few fF of its own (switch junction, keeper, overlap) in series with its capacitor, and that loss is proportionally largest for the small bits.

Sizing the capacitors for equal effective weight at tt (9.8, 17, 31.7, 61.1 and 120 fF) made the per-bit weights equal within 1 % at tt, but the ss run then gave 5.3 % from band 30 to 31. At ss the capacitors are 11 % larger while the switch parasitics are not, so the same correction overweights the LSB. We settled on a correction halfway between the two corners (LSB at 97 % of its share at ss and 84 % at tt) and then scaled the whole bank by 1.07 for the ff hot crossing below. After the prescaler load changed, the bank was scaled by 0.88 to keep the top step at ss near 5 %, and the ff run then showed a 5.2 % carry step from band 15 to 16. Raising the four lower bits by 2.5 % brought it to 4.1 % while the top step at ss stayed at 4.8 %. The final values are 8.3, 15.1, 28.5, 55.6 and 107.4 fF.

The ff corner at 125 C and 1.71 V, run once outside CI, gave fmin_ghz = 0.806 with the bank before scaling, just over the 0.8 GHz limit, because the bias current is 1.5 times its tt value there. The checks were the vco bench at tt, ss, ff and the two crossings (signoff sim, schematic) and scratch decks at tt and ss on codes 0, 1, 2, 4, 8 and 16.

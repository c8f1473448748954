# cml_div23: clock pumped the tails at ff

With the tails sized at gm/ID 12.3 (14 and 18 um), the divider bench passed at all three corners, but the measured output swing at 1 GHz was 555 mV at tt and 887 mV at ff, against 365 mV and 383 mV set by the replica. At ff the outputs fell to 0.98 V, so the data pairs of the next latch ran in triode, and the cell drew 9.7 mW at ff.

The replica fixes the mean tail current only at the DC bias. Near weak inversion a 130 mV sine on the tail gates raises the mean current well above the bias value, and more so at -40 C where the subthreshold slope is steepest.

We moved the tails to gm/ID 6 (3.1 and 4 um), so the clock swing is a fraction of the overdrive and the mean current stays close to the replica's. In the quick 10 % sweep with the same capacitors the ff swing fell to 474 mV and the tt power to 4.6 mW, but the top of the range at ss fell to 1.33 GHz. We then cut the node capacitors to 7.5 um MIM (113 fF), which brought the ss top back to 1.77 GHz in the quick sweep. The failing runs were the full divider bench at tt and ff on the schematic.

# Charge pump: bias core noise at the output

The pump now takes 50 uA from bias_beta into a 1:1 reference, and its mirror devices run at gm/ID near 7 (l = 4 um). With only those changes the pump_noise bench at tt read 11.0 pA/rtHz at 1 MHz averaged over the lock cycle, against a limit of 10 (the first loop's pump reads 15.0 on the same bench). The density with dn on was 32 pA/rtHz. The .noise device contributions showed that most of the output noise power came from the four core devices of bias_beta (N1, N2, P1, P2), which reach the pump through ib_cp, and not from the pump's own mirrors.

We placed a low-pass filter between the reference diode and the gates of every other NMOS mirror device (100 kOhm of high_po and 10.8 pF of stacked MIM, about 0.13 MHz). The up path is filtered with it, because its NMOS feeder sits on the same gate node. The bench now reads the following at 1 MHz.

| Corner | up on | dn on | bleed alone | cycle average |
|---|---|---|---|---|
| tt | 6.1 | 6.5 | 2.0 | 3.9 |
| ss | 6.0 | 5.8 | 2.0 | 3.8 |
| ff | 6.7 | 7.7 | 2.2 | 4.2 |

All densities are in pA/rtHz, with out at 0.85 V, and the average is the worst over 0.5, 0.85 and 1.2 V.

Below the filter pole the bias noise still reaches the output in full. The bench also prints the densities at 10 kHz, where it reads 123 pA/rtHz with dn on at tt. The loop model must therefore take the pump spectrum from .noise over the whole band rather than from the 1 MHz figure.

# bias_beta: CTAT current lost its Vbe at low supply and when hot

The CTAT share of the oscillator and pump bias is the pnp's Vbe across a high_po resistor. The first version copied Vbe onto the resistor with a pair of NMOS devices, a diode on the pnp's emitter and a follower of the same size. At -40 °C and 1.71 V the follower's drain fell to its source, because the mixing PMOS diode above it needed 0.94 V, and the resistor saw 0.76 V instead of 0.84 V. A wider mixing diode and the 3.4 µm pnp (lower Vbe at 10 µA) did not recover it, and the follower also moved the current by 1.8 % over supply.

We replaced the follower with a small amplifier that holds the resistor's top at Vbe through a cascoded PMOS. An amplifier with a PMOS input pair failed at 125 °C. Its output cannot rise above the common source of the pair, about Vbe + 0.6 V, and the PMOS that feeds the resistor needs its gate higher than that when Vbe is 0.57 V. With an NMOS input pair and a PMOS load the resistor follows Vbe within 3 mV from -40 to 125 °C and from 1.71 to 1.89 V at tt (DC sweep of bias_beta alone). A 0.8 pF Miller capacitor across the feeding PMOS keeps the loop stable.

The PTAT and CTAT currents are summed at each output through one cascode. ib_vco then moves by 0.3 % and ib_cp by 0.35 % from 1.71 to 1.89 V at tt in the same sweep.

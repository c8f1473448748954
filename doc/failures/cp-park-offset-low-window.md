# Charge pump: park offset at the bottom of the window

After the mirror sources moved to l = 4 um and the NMOS gates were filtered, the pump bench at tt read a mismatch of 5.9 % with out at 0.5 V (up 43.9 uA, dn 46.6 uA), against the limit of 5 %. The static up and dn currents at 0.5 V were equal, so the error came from switching.

At 0.5 V only the PMOS-input half of the park buffer works. While up is on alone, the dn source keeps drawing 50 uA from park, and the 20 uA half could only supply that by leaving park well below out in the copy with a 3 ns lag, and well above it in the copy with dn leading. The steered drains then step by that amount at each switch event. Since the offset grows with the pulse length, the gain slope between 1 and 3 ns came out low for both sources, and more for up.

We doubled the PMOS-input half (40 uA tail, inputs w = 16 um, loads w = 8 um). The pump bench now reads the following, with up and dn in uA and out at 0.5, 0.85 and 1.2 V.

| Corner | 0.5 V | 0.85 V | 1.2 V | mismatch |
|---|---|---|---|---|
| tt | 46.4 / 47.6 | 48.1 / 48.7 | 47.7 / 48.3 | 2.5 % |
| ss | 46.9 / 47.8 | 48.4 / 49.4 | 47.3 / 47.4 | 2.0 % |
| ff | 48.1 / 49.7 | 50.4 / 51.1 | 50.2 / 51.1 | 3.1 % |

The worst case is still at 0.5 V, and phase errors well beyond 3 ns still let park move, which only matters during acquisition.

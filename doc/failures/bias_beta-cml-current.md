# bias_beta: the cascoded core lowered the CML tail current

The first core left the drains of P1 and N2 near the supply, so both devices ran a little above the current that the beta-multiplier equation sets. Once they were cascoded, the core settled about 4 % lower, and ib_cml fell by 3.5 % at tt, 2.9 % at ss and 4.7 % at ff (DC operating point of bias_beta with ib_cml held at 0.9 V, against the first-loop cell). The CML cell's rows rest on that current and must not move.

We made the two CML output units 4 % wider (8.32 µm). ib_cml is then 20.17 µA at tt, 20.57 µA at ss and 20.72 µA at ff, against 20.10, 20.37 and 20.91 µA before, within 1 % at each corner. The residual follows from the first core's supply dependence, which the cascodes removed, so it cannot be matched at every corner with one width.

# KLU and the converters' bias resistors

We moved the duty, divider, chain, switch and power benches to the KLU solver to save time. At the corner crossings that are hot with low passives (ff at 125 °C, and ss at 125 °C with low resistors and capacitors), the first Newton steps of some operating points then overflowed the square in the body-effect source of an xhigh_po resistor, for example `Error: 1.50562e+169, 2 out of range for ^` in `xdivider.xclock2.xbiasn`. Gmin or source stepping recovered and the runs went on to the same figures, but the error line voids the run. It hit the power bench at two crossings and two of the ten duty runs at the crossings.

The resistors are the 370 kOhm bias resistors of cml2cmos. The inputs behind the coupling capacitors have no other DC path, so the solver's first steps can move them anywhere.

- The duty bench keeps KLU, because its operating point takes about 2 s with it and 12 s without, and puts nodesets at mid-rail on the bias nodes of its four converters. The failing duty run then gives the same figures with no error.
- The power bench is back on the default solver, which gives 21.44 mW at 1.67 GHz at the first failing crossing.
- The divider, chain and switch benches keep KLU. None of their runs (ff, and the crossings) has shown the error. They have not been run at tt or ss with KLU.

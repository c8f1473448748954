# Duty bench operating point under KLU

The duty bench was moved to the KLU solver with ten gmin steps to save about 10 s on each operating point. In the first clean-clone sign-off run with the compensated bias and the new V-to-I, three of the 48 mismatch samples (ss sample 7, ff samples 3 and 13) lost gmin and source stepping ("singular matrix" at the converter input xdivider.xclock2.a) and fell back to the transient operating point, where they were still running after 30 minutes. The run then had no duty figure for those samples, which fails the row.

The other 45 samples found their operating point by source stepping. The cascoded beta multiplier and the CTAT amplifier add high-impedance nodes that the first KLU steps can send far from their solution, and a mismatch draw decides whether source stepping recovers.

The bench then stayed on the default solver, which found every operating point of the 48 samples in the sign-off run of the first loop. The nodesets on the converters' bias nodes stay.

The failing runs had gminsteps=10, which skips the dynamic gmin stepping and leaves source stepping as the only fallback. KLU is now back with the default gmin stepping and never with gminsteps=10, which cuts a sample at ff by about 38 % (one sample, old and new deck back to back). In signoff sim runs of the duty bench at ff and at ss (16 samples each, working tree after afef591, schematic) every operating point was found. At ff sample 16 true gmin stepping failed twice and source stepping recovered, so the hazard is still near at that corner. A sample that hangs in the transient operating point fails the row, and the sign-off run shows it.

# Loop filter: preset level pulled down by the bleed

The preset divider was first set for an open-circuit tap of 0.85 V. The bleed keeps sinking 10 uA from cpout during preset, and that current flows through the divider's 2.5 kOhm source resistance and the pass gates, so the pump bench read 0.825 V on vctrl at tt. We raised the open-circuit tap to 0.875 V, and the bench now reads 0.849 V at tt. The level still follows the supply, from 0.801 V at ss (1.71 V) to 0.896 V at ff (1.89 V).

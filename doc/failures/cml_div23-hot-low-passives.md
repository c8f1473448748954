# CML 2/3 cell: no division at the hot corners with low passives

The drawn cell's locked limits gained two corners, ff and ss at 125 °C and 1.71 V with low resistors and capacitors, and a run of ff_hot at 1.89 V. On the extracted cell the divider bench gives the following (`signoff sim signoff/cml_div23.toml divider --corner ff_hot,ss_rc_low`, commit 517458f, and the clean-clone run of 64b086d).

| Corner | Lowest input | Highest input | Self-oscillation |
|---|---|---|---|
| ss_rc_low | 0.784 GHz | 2.292 GHz | 0.824 GHz |
| ff_hot, 1.71 V | no input divides | | 0.929 GHz |
| ff_hot, 1.89 V | 0.784 GHz | 2.527 GHz | 0.899 GHz |

## Cause

The replica holds the load swing at a fixed share of vdd, so the regenerative pair's gm·R follows its gm/ID, which falls when hot and falls further with low resistors (design review M4). The tails run at a low gm/ID there and a 300 mV clock never switches them off. The latches then no longer hold a state between clock edges, and the cell acts as a ring that injection-locks near its own self-oscillation. Its range follows that frequency instead of reaching down to the 0.75 GHz that the row asks for.

## Fix

Not made yet. The regeneration must hold at the worst crossing with the extracted wiring counted, for example with a wider regenerative pair, a swing reference that tracks gm/ID or a pre-amplifier, and the sizing script must check gm·R and the locking range at every corner and crossing. Until then the rows stand in `signoff/pending` with the figures above.

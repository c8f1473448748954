# Lock bench

The lock bench (`benches/lock.py`, a command bench run by `signoff` at every corner) closes the loop at N = 8 and f = 6554 (F = 0.1000061), where the modulator crosses between ratios 7 and 8 in about a fifth of all cycles. It works in three steps, each in its own ngspice runs on the corner's header and netlist.

1. **Lock point.** The oscillator (bias, V-to-I, ring and bank, loaded by the divider chain and both converters) is simulated at vctrl = 0.85 V band by band, from the MSB, keeping a bit while the frequency stays at or below 810 MHz, then the nearer of band b and b + 1. At the chosen band the frequency is taken at 0.5, 0.65, 0.85, 1.05 and 1.2 V, and the lock voltage is interpolated from that curve.
2. **Settling run.** Bias, phase detector, pump and filter are transistors. The oscillator is an XSPICE `d_osc` on the tuning curve of step 1, and the divider is a counting model in Icarus (`benches/lock/settle_divider.sv`) with the modulator RTL inside. The filter starts at the lock voltage, and the first reference edge leads the first div edge by 4 ns, which is the 2 ns bleed offset plus a 2 ns phase error that adds to it. The run lasts 3 us. The rows lock_typical and lock_corners read its residual.
3. **Ten cycles on transistors.** The whole `pll_core` on transistors, with the modulator RTL in `d_cosim` driving the ratio pins through kit buffers, starts at the lock voltage with the same 4 ns lead and runs ten reference cycles. It checks that every div period has the oscillator count that the ratio record asks for, and that the extra lag shrinks while vctrl rises.

Preset holds the phase detector idle until 1 ns before the first reference edge, so the div edges that the divider gives from its power-up state are never paired with a reference edge. The slips of both runs are added.

## Measurement

`model/lockmeas.py` finds the rising edges of ref and div, matches every div edge with the ratio record that the co-simulation writes, and subtracts the modulator's displacement Tvco · Σ(ratio − N − F) from each div edge. The corrected error is averaged over blocks of ten reference cycles. The residual is the change of that mean over the final 0.5 us, as a share of the initial error (the first corrected error less the final mean). A slip is a reference interval with no div edge or with two.

## Run time

A whole 3 us run on transistors was measured once at tt with `make lock-whole`. Its CPU time and accepted time points are recorded in `doc/runs/lock-whole-tt.txt`. The ten-cycle transistor run took 333 s of CPU for 23,176 time points (about 116 ns), and the settling run 257 s for 305,500 time points (run of `make lock` at tt, schematic). At that rate the whole run needs well over 30 minutes a corner, so the lock rows use the settling run and the ten transistor cycles, as the specification allows.

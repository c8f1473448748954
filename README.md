# ravel-clk

ravel-clk is the core clock generator of a many-core accelerator on SKY130. A fractional-N charge-pump PLL multiplies the 100 MHz reference to 0.8 to 1.2 GHz, a tapered inverter spine carries the clock to the core array (1 pF at its end), and a glitch-free switch hands the array to the reference whenever the loop is out of lock. It runs from 1.8 V ± 5 % over -40 to 125 °C.

```
 ref ─┬─► PFD ─► CP ─► loop filter ─► V-to-I ─► ring VCO ─┬─ AC ─► out buffer ─► clock switch ─► spine ─► clk_out (1 pF)
      │    ▲           (preset)                 (band)    │        (cml2cmos)      ▲     ▲
      │    │ div                                          │ AC                     │ sel └── ref
      │    └── cml2cmos ◄─ CML 2/3 ◄──► TSPC 2/3 ◄──► TSPC 2/3 ◄──► extension
      │                      ▲ ratio[3:0]
      └──────────────► logic: MASH 1-1 modulator (clocked by div)
```

The output is (N + F) × 100 MHz with N from 8 to 12 and a 16-bit fraction F. A MASH 1-1 modulator clocked by div moves the ratio by -1 to +2, so the divider spans 7 to 14. The first 2/3 cell runs at the oscillator rate as CML latches with poly loads, sized by the geometric current-vector method. The later cells and the range extension are TSPC.

## Results

<!-- results: written by tools/results_table.py from a signoff run -->
<!-- end of results -->

## Tools

The project needs the tools of the SKY130 `chip` machine: ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`), Icarus Verilog, Python 3 with `venv`, and the kit under `$PDK_ROOT`. Sign-off is the command `signoff`, which judges every row of `signoff/pll.toml` against the specification's limits. Only a run whose last line reads `SIGNOFF PASS` is signed off. Until every row is met, the run ends in `SIGNOFF OPEN`, and the rows still open are listed, each with its reason, in `signoff/pending`.

## Use

Two commands do everything on a fresh clone. Both make the Python environment in `.venv` and build the co-simulation files first.

| Command | What it does |
|---|---|
| `make lock` | The lock bench at the typical corner: lock point, settling run, ten reference cycles on transistors. It prints the figures and writes `doc/plots/lock_transient.png` |
| `make test` | The project's own tests: the modulator against its reference in Icarus, the measurements, the sizing script |

Other targets: `make sizing` prints the CML cell's sizing, `make tables` writes the gm/ID and delay tables into `build/tables/`, `make signoff` runs the whole sign-off, and `make lock-whole` runs the whole closed loop on transistors for 3 µs (about two hours of CPU).

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the non-leaf tops `pll_core` and `div_chain` |
| rtl/ | the MASH 1-1 modulator and its co-simulation shell |
| benches/ | ngspice decks and command benches named as in the limits file, and bring-up decks |
| model/ | the modulator reference and the lock measurement |
| tools/ | sizing tables, CML sizing, sequence generator, plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and failure notes |

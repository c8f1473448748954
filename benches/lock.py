#!/usr/bin/env python3
import argparse
import dataclasses
import json
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, linear, lockmeas, loop, mash  # noqa: E402
from model.blocks import BenchError, band_sources, figures, header, run_deck  # noqa: E402

# SETTINGS
N = 8
F_CODE = 6554
FRAC = F_CODE / 65536
REF_PERIOD = 10e-9
TARGET_HZ = (N + FRAC) / REF_PERIOD
PHASE_STEP = 2e-9   # applied as extra div lag, so it adds to the bleed offset
PRESET_V = 0.85
PRESET_LEAD = 1e-9  # preset is released this long before the first reference edge
TUNING_POINTS = (0.65, 0.85, 1.05)
WINDOW_CYCLES = 50  # the final 0.5 us

# The settling run ends this long after locked rises, so that the residual
# window follows lock, or 1 us after the settling time if locked never rises.
SETTLE_HOLD = 0.5e-6

# LONGEST TIME STEPS
# The transistor ring takes about 60 steps a cycle at 20 ps, where the
# trapezoidal rule runs it 0.1 % slow against the tuning table. Over forty
# cycles that offset moves the loop model's phase error by 1.8 % (rms) of the
# applied error. The settling run has no ring, since d_osc and the bridges
# put a breakpoint on every edge, so its step only has to follow the pump and
# filter.
SETTLE_STEP = 50e-12
TRANSISTOR_STEP = 20e-12

# SOLVER
# ngspice lowers trtol to 1 in any deck with XSPICE devices, which makes it
# take steps far shorter than the analog blocks need. Both loop decks set it
# back to the usual 7. Every transistor deck of the bench uses KLU.
SOLVER_OPTION = ".options klu"
SOLVER_CONTROL = "set xtrtol=7"

# With KLU the first Newton steps of an operating point can drive the inputs
# behind a cml2cmos coupling capacitor far off the rails, where the body
# expression of its 370 kOhm bias resistor overflows (in the whole pll_core
# at tt, and at ff in an earlier form of the bench). Nodesets at mid-rail on
# those nodes avoid it. The readings and waves are those of the default
# solver to the digits printed.
CONVERTERS = ("xclock2", "xbuffer", "xdummy")


def converter_nodesets(prefix="", divider=""):
    lines = []
    for name in CONVERTERS:
        path = f"{prefix}{divider if name == 'xclock2' else ''}{name}"
        lines.append(f".nodeset v({path}.a)={{vdd/2}} v({path}.b)={{vdd/2}} v({path}.vb)={{vdd/2}}")
    return "\n".join(lines)


# PROBE RUNS
# Each probe has one reference edge, late enough to follow the first regular
# div edge. The counting divider gives its first regular edge a cycle later
# than the chain, and its probe costs little.
SETTLE_PROBE = (35e-9, 40e-9)
# The transistor probe's reference comes at 36 ns, because at ff the present
# modulus flop gives its first div edge only near 16 ns, and the regular edge
# after it near 26 ns.
TRANSISTOR_PROBE = (36e-9, 38e-9)
PROBE_DELAY = 300e-12


# LOCK POINT
# The band is chosen as the band search chooses it, from short readings at
# the preset voltage. Only the chosen band is then read after the bias has
# settled, at three levels that cover the settling run's excursion.
# A quick reading lasts as long as the model's own quick reading of the same
# point, which its low guess of the frequency sets.
def quick_hz(corner, folder, band):
    point = blocks.settled_points(band, PRESET_V)[0]
    return blocks.run_sweep(corner, folder, f"search_b{band}", [point], **on_klu())[0]


def on_klu():
    """The start and solver lines of the bench's oscillator readings."""
    return {"start": f"{blocks.start_condition()}\n{converter_nodesets()}", "options": SOLVER_OPTION}


def choose_band(corner, folder):
    """Bit by bit from the MSB, then the nearer of b and b + 1."""
    band, measured = 0, {}
    for bit in reversed(range(5)):
        trial = band | 1 << bit
        measured[trial] = quick_hz(corner, folder, trial)
        if measured[trial] <= TARGET_HZ:
            band = trial
    for candidate in (band, band + 1):
        if candidate <= 31 and candidate not in measured:
            measured[candidate] = quick_hz(corner, folder, candidate)
    if band < 31 and abs(measured[band + 1] - TARGET_HZ) < abs(measured[band] - TARGET_HZ):
        band += 1
    return band


def tuning_curve(corner, folder, band):
    volts = np.array(TUNING_POINTS)
    hertz = np.array([blocks.oscillator_hz(corner, folder, band, v, **on_klu()) for v in volts])
    if np.any(np.diff(hertz) <= 0):
        raise BenchError(f"band {band}: frequency does not rise with vctrl: {hertz}")
    if not hertz[0] <= TARGET_HZ <= hertz[-1]:
        raise BenchError(f"band {band} spans {hertz[0]/1e9:.4f} to {hertz[-1]/1e9:.4f} GHz, not the target")
    return volts, hertz


def lock_voltage(volts, hertz):
    return float(np.interp(TARGET_HZ, hertz, volts))


def loop_gain(params, band, vlock):
    """Up current and the slope of the tuning segment at the lock voltage."""
    volts, hertz = params.volts, params.tuning_hz[band]
    k = int(np.clip(np.searchsorted(volts, vlock) - 1, 0, len(volts) - 2))
    kvco = (hertz[k + 1] - hertz[k]) / (volts[k + 1] - volts[k])
    return float(np.interp(vlock, params.pump.volts, params.pump.i_up_a)), float(kvco)


def rising_delay(params):
    """Divider delay from the rising oscillator crossing, which is where the d_osc edge lies."""
    return params.div_delay_s + params.div_phase / TARGET_HZ


# The model bench reads the pump at three levels for its tables. The loop
# here stays within 0.1 V of the preset level, where the currents move by a
# fraction of a percent, so the pump deck runs at that level alone.
def pump_at_preset(corner, folder):
    levels = blocks.PUMP_VOLTS
    blocks.PUMP_VOLTS = (PRESET_V,)
    try:
        return blocks.pump_currents(corner, folder)
    finally:
        blocks.PUMP_VOLTS = levels


def lag_estimate(pump, vlock):
    """Lock lag from the charge balance, up for lag plus reset against down for reset plus the bleed."""
    i_up, i_dn, i_bleed = (float(np.interp(vlock, pump.volts, x)) for x in (pump.i_up_a, pump.i_dn_a, pump.i_bleed_a))
    return (i_bleed * REF_PERIOD + (i_dn - i_up) * pump.reset_s) / i_up


# The phase error is the lag less the displacement from the first paired edge,
# so its settled level is the mean lag less the displacement's mean over the
# final 0.5 us. pll_ctrl starts the modulator from reset at that edge, so the
# mean follows from the MASH sequence, and the start is moved by it to make
# the step in the phase error exactly the applied one.
def displacement_mean(cycles):
    ratios = np.array(mash.ratios(N, F_CODE, cycles))
    shift = lockmeas.displacement(ratios, N, FRAC, REF_PERIOD / (N + FRAC))
    return float(shift[-int(round(0.5e-6 / REF_PERIOD)):].mean())


def timepoints(output):
    return int(figures(output, ["Accepted timepoints"])["Accepted timepoints"])


# SHARED PIECES OF THE LOOP DECKS
def reference_source(first_edge):
    return f"""vreference refs 0 pulse(0 {{vdd}} {first_edge:.4e} 50p 50p {REF_PERIOD/2 - 50e-12:.4e} {REF_PERIOD:.4e})
xrefbuffer refs 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2"""


# pll_ctrl starts in acquisition when its reset is released, and holds
# preset until then, so that the div edges of the divider's start-up state
# are not paired with a reference edge. Its reset is released so that preset
# falls about 1 ns before the first reference edge.
def control_sources(release, counter=False):
    counter_reset = """vrst rsts 0 pwl(0 {vdd} 10p {vdd} 20p 0 0.5n 0 0.55n {vdd})
arst [rsts] [rst_d] reset_bridge
""" if counter else ""
    return f"""ven ens 0 {{vdd}}
ren ens en 1k
{counter_reset}vcontrolrst controlrsts 0 pwl(0 {{vdd}} 10p {{vdd}} 20p 0 {release:.4e} 0 {release + 50e-12:.4e} {{vdd}})
acontrolrst [controlrsts] [control_rst_d] reset_bridge
arefin [ref] [ref_d] reset_bridge
apreset [preset_d] [preset_a] ratio_bridge
xpresetbuffer preset_a 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
aflags [locked_d slip_d] [locked_a slip_a] ratio_bridge
.model reset_bridge adc_bridge (in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12)
.model ratio_bridge dac_bridge (out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f t_rise=50p t_fall=50p)"""


def control_flags(time, locked, slip, vdd):
    """Rises of locked, and whether pll_ctrl flagged a slip, after its flops have been reset."""
    after = time > 1e-9
    return len(lockmeas.rising_edges(time[after], locked[after], vdd / 2)), int(np.max(slip[after]) > vdd / 2)


# START STATE
# While preset is high its switches tie cpout and vctrl to the preset tap
# within nanoseconds, but C1 moves with a 0.18 us time constant, so at the
# release the three filter nodes differ (by 45 mV at ss). The model starts
# from all three, read where it starts: PRESET_LEAD before the first
# paired reference edge.
def start_state(time, nc1, cpout, vctrl, first_ref):
    at = first_ref - PRESET_LEAD
    if not time[0] <= at <= time[-1]:
        raise BenchError(f"the start state at {at * 1e9:.3f} ns lies outside the wave")
    return np.array([np.interp(at, time, node) for node in (nc1, cpout, vctrl)])


# LOOP EDGES
# Div edges ahead of the first reference edge come from the divider's
# start-up state. They are dropped before pairing, so that the first
# reference edge is paired with the div edge that lags it.
def loop_edges(wave, record, vdd, first_ref):
    time, vectors = lockmeas.read_wrdata(wave)
    ref_edges = lockmeas.rising_edges(time, vectors[0], vdd / 2)
    div_edges = lockmeas.rising_edges(time, vectors[1], vdd / 2)
    record_times, record_ratios = lockmeas.read_ratio_record(record)

    # an edge recorded in the last nanosecond may not have crossed in the wave yet
    seen = record_times < time[-1] - 1e-9
    ratios = lockmeas.match_ratios(div_edges, record_times[seen], record_ratios[seen], 0.5e-9)
    keep = div_edges > first_ref
    return time, vectors, ref_edges, div_edges[keep], ratios[keep]


# SETTLING RUN
# Bias, phase detector, pump and filter are transistors. The oscillator is a
# d_osc on this corner's tuning curve at the chosen band, and the divider is
# a counting model under pll_ctrl.
def settle_deck(corner, band, volts, hertz, vlock, first_ref, stop, record, cosim_delay, view_delay,
                wave="settle_wave.txt"):
    table_v = " ".join(f"{v:.4f}" for v in volts)
    table_f = " ".join(f"{f:.6e}" for f in hertz)
    vvp = ROOT / "build/rtl/settle_divider.vvp"
    return f"""settling run, behavioural oscillator and divider
{header(corner)}
{SOLVER_OPTION}
vsupply vdd 0 {{vdd}}
{control_sources(first_ref - PRESET_LEAD - cosim_delay, counter=True)}
{reference_source(first_ref)}
xbias vdd 0 en ib_vco ib_cp ib_cml bias_beta
xvcoload ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcmlload ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfd vdd 0 ref div preset up upb dn dnb pfd
xcp vdd 0 ib_cp up upb dn dnb cpout cp
xfilter vdd 0 cpout vctrl preset loop_filter
aoscillator vctrl vco_d oscillator
.model oscillator d_osc (cntl_array=[{table_v}] freq_array=[{table_f}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
avcoview [vco_d] [vco_a] ratio_bridge
adivider [vco_d ref_d rst_d control_rst_d] [div_d preset_d sel_d locked_d slip_d] divider
.model divider d_cosim simulation="ivlng" delay={cosim_delay:.4e}
+ sim_args=["{vvp}" "+n={N}" "+f={F_CODE}" "+band={band}" "+delay={view_delay * 1e12:.1f}" "+record+{record}"]
adivout [div_d] [div_a] ratio_bridge
xdivbuffer div_a 0 0 vdd vdd div sky130_fd_sc_hd__buf_2
cdiv div 0 5f
.ic v(xfilter.nc1)={vlock:.5f} v(cpout)={vlock:.5f} v(vctrl)={vlock:.5f}
.save v(ref) v(div) v(vctrl) v(vco_a) v(locked_a) v(slip_a) v(xfilter.nc1) v(cpout)
.control
set num_threads=1
{SOLVER_CONTROL}
stop when v(locked_a) > {corner["vdd"] / 2:.3f}
tran 5p {stop:.4e} 0 {SETTLE_STEP:.0e}
let locked_stop = time[length(time) - 1]
echo "locked_stop = $&locked_stop"
if locked_stop < {stop - 1e-9:.4e}
  delete all
  let hold_end = locked_stop + {SETTLE_HOLD:.4e}
  stop when time > $&hold_end
  resume
end
let settle_end = time[length(time) - 1]
echo "settle_end = $&settle_end"
wrdata {wave} v(ref) v(div) v(vctrl) v(vco_a) v(locked_a) v(slip_a) v(xfilter.nc1) v(cpout)
rusage all
echo "settle_done = 1"
quit
.endc
.end
"""


def probe(corner, folder, name, deck_for, times):
    """First regular div edge, the reference buffer's delay and the probe's wave, from a run with one late reference edge."""
    reference, stop = times
    run_deck(folder, name, deck_for(first_ref=reference, stop=stop), pauses=True)
    time, vectors = lockmeas.read_wrdata(folder / f"{name.split('_')[0]}_wave.txt")
    half = corner["vdd"] / 2
    ref_edges = lockmeas.rising_edges(time, vectors[0], half)
    div_edges = lockmeas.rising_edges(time, vectors[1], half)
    if len(ref_edges) != 1:
        raise BenchError(f"{name}: {len(ref_edges)} reference edges, expected the one at {reference * 1e9:g} ns")
    regular = [edge for previous, edge in zip(div_edges, div_edges[1:])
               if 8e-9 < edge < reference - PRESET_LEAD and edge - previous > 6e-9]
    if not regular:
        raise BenchError(f"{name}: no regular div edge before the reference edge: {div_edges}")
    return regular[0], ref_edges[0] - reference, time, vectors


def path_delay(vco_edges, div_edges):
    """Oscillator edge to div edge, from the oscillator edge that each div edge follows."""
    before = np.searchsorted(vco_edges, div_edges) - 1
    if np.any(before < 0):
        raise BenchError("a div edge comes before any oscillator edge")
    return float(np.median(div_edges - vco_edges[before]))


def trimmed_start(corner, folder, name, deck, divider_delay):
    """First regular div edge and reference delay, with the co-simulation delay trimmed so that div follows
    the oscillator by the chain's delay."""
    vdd = corner["vdd"]
    first_div, ref_delay, time, vectors = probe(corner, folder, f"{name}_probe", deck, SETTLE_PROBE)
    probe_div = lockmeas.rising_edges(time, vectors[1], vdd / 2)
    probe_div = probe_div[(probe_div > 8e-9) & (probe_div < SETTLE_PROBE[0])]
    probe_delay = path_delay(lockmeas.rising_edges(time, vectors[3], vdd / 2), probe_div)
    cosim_delay = PROBE_DELAY + divider_delay - probe_delay
    return first_div + cosim_delay - PROBE_DELAY, ref_delay, cosim_delay


def settling_run(corner, folder, band, volts, hertz, vlock, stop, divider_delay, lock_lag, shift, response):
    record = folder / "settle_ratio.txt"
    vdd = corner["vdd"]

    def deck(first_ref, stop, cosim_delay=PROBE_DELAY):
        return settle_deck(corner, band, volts, hertz, vlock, first_ref, stop, record, cosim_delay, divider_delay)

    first_div, ref_delay, cosim_delay = trimmed_start(corner, folder, "settle", deck, divider_delay)
    first_ref = first_div - lock_lag - PHASE_STEP + shift - ref_delay
    output = run_deck(folder, "settle", deck(first_ref, stop, cosim_delay), pauses=True)
    time, vectors, ref_edges, div_edges, ratios = loop_edges(folder / "settle_wave.txt", record, vdd, first_ref)
    vco_edges = lockmeas.rising_edges(time, vectors[3], vdd / 2)
    result = lockmeas.lock_figures(ref_edges, div_edges, ratios, N, FRAC, PHASE_STEP, response, start=first_ref - 1e-9)
    result["wrong_periods"] = lockmeas.count_errors(vco_edges, div_edges, ratios, start=first_ref)
    result["divider_delay_s"] = path_delay(vco_edges, div_edges)
    result["vctrl_v"] = np.interp(result["edge_s"], time, vectors[2])
    result["state_v"] = start_state(time, vectors[6], vectors[7], vectors[2], result["edge_s"][0])
    result["locked_rises"], result["slips_flagged"] = control_flags(time, vectors[4], vectors[5], vdd)
    locked = lockmeas.rising_edges(time, vectors[4], vdd / 2)
    result["locked_s"] = locked[0] - first_ref if len(locked) else None
    result["timepoints"] = timepoints(output)
    result["end_s"] = figures(output, ["settle_end"])["settle_end"] - first_ref
    return result


# FALLING-EDGE CASE
# A lag that passes the falling reference edge and rests beyond it is no
# slip, and the settling run's lag stays nearly 3 ns short of that edge. A
# short run therefore starts div 7.5 ns behind the reference, so that the
# loop takes it across the falling edge after the logic's four alignment
# cycles, with the modulator moving it to and fro as it passes.
ACROSS_LAG = 7.5e-9
ACROSS_CYCLES = 30
ALIGN_CYCLES = 4


def crossing_cycle(lags, level):
    """First cycle whose lag lies below level, which the first lag must lie above."""
    lags = np.asarray(lags, dtype=float)
    below = np.flatnonzero(lags < level)
    if not len(lags) or lags[0] <= level or not below.size:
        raise BenchError(f"the lag does not pass {level * 1e9:.2f} ns from above: {lags[:5] * 1e9} ns")
    return int(below[0])


def falling_edge_case(corner, folder, band, volts, hertz, vlock, divider_delay):
    record = folder / "across_ratio.txt"
    vdd = corner["vdd"]

    def deck(first_ref, stop, cosim_delay=PROBE_DELAY):
        return settle_deck(corner, band, volts, hertz, vlock, first_ref, stop, record, cosim_delay, divider_delay,
                           wave="across_wave.txt")

    first_div, ref_delay, cosim_delay = trimmed_start(corner, folder, "across", deck, divider_delay)
    first_ref = first_div - ACROSS_LAG - ref_delay
    stop = first_ref + (ACROSS_CYCLES + 0.5) * REF_PERIOD
    run_deck(folder, "across", deck(first_ref, stop, cosim_delay), pauses=True)
    time, vectors, ref_edges, div_edges, ratios = loop_edges(folder / "across_wave.txt", record, vdd, first_ref)
    ref, div, _ = lockmeas.paired_edges(ref_edges, div_edges, ratios, first_ref - 1e-9)
    cycle = crossing_cycle(div - ref, REF_PERIOD / 2)
    if cycle <= ALIGN_CYCLES + 1:
        raise BenchError(f"the lag passes the falling reference edge at cycle {cycle}, inside the alignment cycles")
    return cycle, control_flags(time, vectors[4], vectors[5], vdd)[1]


# TRANSISTOR RUN
# The whole analog top on transistors, started at the lock point, with
# pll_ctrl driving the ratio, preset and select pins through kit buffers.
def transistor_deck(corner, band, vlock, first_ref, stop, record):
    vvp = ROOT / "build/rtl/pll_ctrl_cosim.vvp"
    return f"""whole loop on transistors, started in lock
{header(corner)}
{SOLVER_OPTION}
.include {ROOT}/circuits/div_chain.sp
.include {ROOT}/circuits/pll_core.sp
vsupply vdd 0 {{vdd}}
{control_sources(first_ref - PRESET_LEAD - PROBE_DELAY)}
{reference_source(first_ref)}
{band_sources(band)}
xpll vdd 0 ref en b0 b1 b2 b3 b4 r0 r1 r2 r3 div preset sel_pll clk_out pll_core
carray clk_out 0 1p
adivin [div] [div_d] reset_bridge
acontrol [ref_d div_d control_rst_d] [r3_d r2_d r1_d r0_d preset_d sel_d locked_d slip_d] control
.model control d_cosim simulation="ivlng" delay={PROBE_DELAY:.4e}
+ sim_args=["{vvp}" "+n={N}" "+f={F_CODE}" "+band={band}" "+record+{record}"]
aselect [sel_d] [sel_a] ratio_bridge
xselectbuffer sel_a 0 0 vdd vdd sel_pll sky130_fd_sc_hd__buf_2
aratio [r3_d r2_d r1_d r0_d] [r3_a r2_a r1_a r0_a] ratio_bridge
xr3 r3_a 0 0 vdd vdd r3 sky130_fd_sc_hd__buf_2
xr2 r2_a 0 0 vdd vdd r2 sky130_fd_sc_hd__buf_2
xr1 r1_a 0 0 vdd vdd r1 sky130_fd_sc_hd__buf_2
xr0 r0_a 0 0 vdd vdd r0 sky130_fd_sc_hd__buf_2
.ic v(xpll.xfilter.nc1)={vlock:.5f} v(xpll.cpout)={vlock:.5f} v(xpll.vctrl)={vlock:.5f}
.ic v(xpll.p1)={{vdd}} v(xpll.n1)=0.5
* div starts low, since a div high at time 0 reaches the co-simulation as an edge from x
.ic v(xpll.xdivider.mop)={{vdd - 0.4}} v(xpll.xdivider.mon)={{vdd}}
{converter_nodesets('xpll.', 'xdivider.')}
.save v(ref) v(div) v(xpll.vctrl) v(xpll.p1) v(xpll.n1) v(locked_a) v(slip_a) v(xpll.xfilter.nc1) v(xpll.cpout)
.control
set num_threads=1
{SOLVER_CONTROL}
tran 5p {stop:.4e} 0 {TRANSISTOR_STEP:.0e}
wrdata transistor_wave.txt v(ref) v(div) v(xpll.vctrl) v(xpll.p1) v(xpll.n1) v(locked_a) v(slip_a) v(xpll.xfilter.nc1) v(xpll.cpout)
rusage all
echo "transistor_done = 1"
quit
.endc
.end
"""


def transistor_run(corner, folder, band, vlock, cycles, lock_lag, shift, response=None):
    record = folder / "transistor_ratio.txt"
    vdd = corner["vdd"]

    def deck(first_ref, stop):
        return transistor_deck(corner, band, vlock, first_ref, stop, record)

    first_div, ref_delay, _, _ = probe(corner, folder, "transistor_probe", deck, TRANSISTOR_PROBE)
    first_ref = first_div - lock_lag - PHASE_STEP + shift - ref_delay
    stop = first_ref + (cycles + 0.5) * REF_PERIOD
    whole = response is not None
    output = run_deck(folder, "transistor", deck(first_ref, stop), minutes=600 if whole else 60)
    points = timepoints(output)
    time, vectors, ref_edges, div_edges, ratios = loop_edges(folder / "transistor_wave.txt", record, vdd, first_ref)
    start = first_ref - 1e-9
    locked_rises, slips_flagged = control_flags(time, vectors[5], vectors[6], vdd)
    if whole:
        result = lockmeas.lock_figures(ref_edges, div_edges, ratios, N, FRAC, PHASE_STEP, response, start=start)
        result["timepoints"] = points
        result["locked_rises"], result["slips_flagged"] = locked_rises, slips_flagged
        return result

    vco_edges = lockmeas.rising_edges(time, vectors[3] - vectors[4], 0.0)
    wrong = lockmeas.count_errors(vco_edges, div_edges, ratios, start=first_ref)
    missing, extra = lockmeas.count_slips(ref_edges, div_edges, start)
    ref, div, cycle_ratios = lockmeas.paired_edges(ref_edges, div_edges, ratios, start)
    _, error = lockmeas.phase_error(ref_edges, div_edges, ratios, N, FRAC, start)
    if len(ref) != cycles + 1:
        raise BenchError(f"transistor run: {len(ref)} paired edges, expected {cycles + 1}")

    # The extra lag must shrink, and vctrl must rise to take it out. Forty
    # cycles pass the undershoot, where vctrl falls back, so its peak is taken.
    vctrl = np.interp(ref, time, vectors[2])
    settled = lock_lag - shift
    return {
        "wrong_counts": wrong,
        "slips": missing + extra,
        "slips_flagged": slips_flagged,
        "vctrl_rise_mv": 1e3 * float(np.max(vctrl) - vctrl[0]),
        "initial_error_s": float(error[0] - settled),
        "error_shrink_ps": 1e12 * float(abs(error[0] - settled) - abs(error[-1] - settled)),
        "cycles": len(ref) - 1,
        "ref_s": ref,
        "lag_s": div - ref,
        "error_s": error,
        "ratios": cycle_ratios,
        "vctrl_v": vctrl,
        "state_v": start_state(time, vectors[7], vectors[8], vectors[2], ref[0]),
        "timepoints": points,
    }


# MODEL FROM THE SAME START
def loop_params(corner, folder, band, volts, hertz):
    # The divider delay runs on the model bench's own deck and default solver:
    # with KLU and the converter nodesets, the present chain's modulus flop
    # left div stuck low for the whole delay run at tt.
    delay, phase, _ = blocks.divider_timing(corner, folder)
    return blocks.LoopParams(corner["name"], 1 / REF_PERIOD, volts, {band: hertz}, pump_at_preset(corner, folder),
                             blocks.filter_values(corner, folder), delay, phase)


def scaled_pump(params, gain):
    pump = params.pump
    return dataclasses.replace(params, pump=dataclasses.replace(
        pump, i_up_a=gain * pump.i_up_a, i_dn_a=gain * pump.i_dn_a, i_bleed_a=gain * pump.i_bleed_a))


def modulator_ratios(count, record):
    """The MASH sequence from reset, which the run's ratio record must begin."""
    sequence = np.array(mash.ratios(N, F_CODE, max(count, len(record))))
    if not np.array_equal(sequence[:len(record)], record):
        raise BenchError("the ratio record is not the modulator's sequence from reset")
    return sequence


def model_phase_error(params, band, state, lag, ratios, cycles):
    """Lag less displacement of the loop model over cycles, started from state and lag on ratios."""
    if len(ratios) < cycles + 1:
        raise BenchError(f"{len(ratios)} ratios for {cycles} cycles of the model")
    lags = np.asarray(loop.phase_step_response(params, band, state, lag, list(ratios), cycles)["lag_s"], dtype=float)
    if len(lags) < cycles + 1:
        raise BenchError(f"the model gave {len(lags)} lags for {cycles} cycles")
    return lags[:cycles + 1] - lockmeas.displacement(ratios[:cycles], N, FRAC, REF_PERIOD / (N + FRAC))


def model_error(params, band, run):
    """The model's phase error over the run's cycles, started from its filter state, lag and ratio record."""
    cycles = len(run["ratios"])

    # the cycle after the last timed edge needs a ratio too, and never reaches the lags
    ratios = np.append(run["ratios"], run["ratios"][-1])
    return model_phase_error(params, band, run["state_v"], float(run["lag_s"][0]), ratios, cycles)


# RESPONSE TO THE RATIO RECORD
# The residual is judged on the phase error less the model's response to the
# same ratio record. That model starts in lock, so a loop still settling from
# the step, or ringing, keeps its motion.
def record_response(params, band, vlock):
    lag = lag_estimate(params.pump, vlock)

    def response(ratios):
        return model_phase_error(params, band, vlock, lag, np.append(ratios, ratios[-1]), len(ratios))
    return response


# GAIN AND DELAY FIT
# The model runs 300 cycles on the modulator's sequence from the run's start
# to find the level that it settles to, and is then started from that level
# with the run's own step. Every pump current is scaled by the gain, which
# leaves the charge balance, and with it the settled lag, in place.
SETTLED_CYCLES = 300


def model_simulator(params, band, run):
    record = np.asarray(run["ratios"])
    ratios = modulator_ratios(SETTLED_CYCLES + 1, record)
    settled = float(model_phase_error(params, band, run["state_v"], float(run["lag_s"][0]), ratios,
                                      SETTLED_CYCLES)[-WINDOW_CYCLES:].mean())

    def simulate(gain, step, count):
        sequence = modulator_ratios(count, record)
        return model_phase_error(scaled_pump(params, gain), band, run["state_v"], settled + step, sequence,
                                 count - 1) - settled
    return simulate, settled


# The transistor run lasts until the undershoot that the model predicts has
# passed its peak by a few cycles, and never less than ten cycles. The step
# response is the model's run with the step less its run from lock on the
# same sequence, which leaves out the response to the modulator.
PAST_PEAK = 3
LEAST_CYCLES = 10
PEAK_SEARCH_CYCLES = 100


def transistor_cycles(params, band, vlock, lock_lag):
    ratios = modulator_ratios(PEAK_SEARCH_CYCLES + 1, np.array([], dtype=int))
    stepped, locked = (model_phase_error(params, band, vlock, lag, ratios, PEAK_SEARCH_CYCLES)
                       for lag in (lock_lag + PHASE_STEP, lock_lag))
    deviation = stepped - locked
    below = np.flatnonzero(deviation < 0)
    if deviation[0] <= 0 or not below.size:
        raise BenchError("the model's step response never crosses its settled level")
    peak = below[0] + int(np.argmin(deviation[below[0]:]))
    return max(LEAST_CYCLES, peak + PAST_PEAK)


# ngspice's own analysis time runs with the wall clock on a loaded machine,
# so the CPU of each run is taken from the children's resource use.
def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--settle-us", type=float, default=3.0)
    parser.add_argument("--cycles", type=int, help="transistor cycles, else past the model's undershoot peak")
    parser.add_argument("--skip-transistor", action="store_true")
    parser.add_argument("--skip-settle", action="store_true")
    parser.add_argument("--whole", action="store_true", help="the whole settling time on transistors alone")
    args = parser.parse_args(argv)

    try:
        corner = blocks.corner_from_environment()
        folder = corner["folder"]

        # LOCK POINT AND BLOCK FIGURES
        band = choose_band(corner, folder)
        volts, hertz = tuning_curve(corner, folder, band)
        vlock = lock_voltage(volts, hertz)
        params = loop_params(corner, folder, band, volts, hertz)
        icp, kvco = loop_gain(params, band, vlock)
        margin, crossover = linear.phase_margin(icp, kvco, N + FRAC, params.filt, delay_s=params.div_delay_s)
        lock_lag = lag_estimate(params.pump, vlock)
        shift = displacement_mean(int(round(args.settle_us * 1e-6 / REF_PERIOD)))
        print(f"band = {band}")
        print(f"vctrl_lock_v = {vlock:.4f}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
        print(f"icp_ua = {icp * 1e6:.2f}")
        print(f"lock_point_crossover_mhz = {crossover / 1e6:.3f}")
        print(f"lock_point_phase_margin_deg = {margin:.2f}")
        print(f"lag_estimate_ns = {lock_lag * 1e9:.4f}")
        print(f"displacement_mean_ns = {shift * 1e9:.4f}")
        print(f"divider_delay_ns = {rising_delay(params) * 1e9:.4f}")
        response = record_response(params, band, vlock)
        spent = cpu_seconds()
        print(f"characterisation_cpu_s = {spent:.1f}")

        if args.whole:
            cycles = int(round(args.settle_us * 1e-6 / REF_PERIOD))
            whole = transistor_run(corner, folder, band, vlock, cycles, lock_lag, displacement_mean(cycles), response)
            whole["cpu_s"] = cpu_seconds() - spent
            print(f"whole_residual_pct = {whole['residual_pct']:.4f}")
            print(f"whole_slips = {whole['slips']}")
            print(f"whole_initial_error_ns = {whole['initial_error_s'] * 1e9:.4f}")
            print(f"whole_applied_error_ns = {whole['applied_error_s'] * 1e9:.4f}")
            print(f"whole_cpu_min = {whole['cpu_s'] / 60:.1f}")
            print(f"whole_timepoints = {whole['timepoints']}")
            return 0

        slips = flagged = 0
        plot = {"corner": corner["name"], "n": N, "f_code": F_CODE, "applied_error_ns": PHASE_STEP * 1e9}

        # SETTLING RUN
        if not args.skip_settle:
            settle = settling_run(corner, folder, band, volts, hertz, vlock, args.settle_us * 1e-6 + 2 * SETTLE_HOLD,
                                  rising_delay(params), lock_lag, shift, response)
            settle["cpu_s"] = cpu_seconds() - spent
            spent += settle["cpu_s"]
            settle_model = model_error(params, band, settle)
            agreement = lockmeas.step_comparison(settle["error_s"], settle_model, PHASE_STEP)
            print(f"settle_residual_pct = {settle['residual_pct']:.4f}")
            print(f"settle_slips = {settle['slips']}")
            print(f"settle_wrong_periods = {settle['wrong_periods']}")
            if settle["locked_s"] is not None:
                print(f"settle_locked_us = {settle['locked_s'] * 1e6:.3f}")
            print(f"locked_rises = {settle['locked_rises']}")
            print(f"settle_initial_error_ns = {settle['initial_error_s'] * 1e9:.4f}")
            print(f"settle_applied_error_ns = {settle['applied_error_s'] * 1e9:.4f}")
            print(f"settle_final_lag_ns = {settle['final_lag_s'] * 1e9:.4f}")
            print(f"settle_divider_delay_ns = {settle['divider_delay_s'] * 1e9:.4f}")
            print(f"settle_undershoot_pct = {settle['undershoot_pct']:.2f}")
            print(f"settle_undershoot_us = {settle['undershoot_s'] * 1e6:.3f}")
            print(f"settle_tail_us = {settle['tail_s'] * 1e6:.3f}")
            print(f"settle_model_error_pct = {agreement['error_pct']:.2f}")
            print(f"settle_cpu_s = {settle['cpu_s']:.1f}")
            print(f"settle_timepoints = {settle['timepoints']}")
            print(f"settle_end_us = {settle['end_s'] * 1e6:.3f}")
            print(f"residual_pct = {settle['residual_pct']:.4f}")
            slips += settle["slips"]
            flagged += settle["slips_flagged"]
            first = settle["edge_s"][0]
            plot["settle"] = {
                "edge_us": list(1e6 * (settle["edge_s"] - first)),
                "error_ns": list(1e9 * settle["error_s"]),
                "model_error_ns": list(1e9 * settle_model),
                "net_ns": list(1e9 * (lockmeas.smoothed(settle["error_s"] - settle["response_s"])
                                      + settle["response_s"][-WINDOW_CYCLES:].mean())),
            }

            # the transistor run starts from the lag that this loop settles to
            lock_lag = settle["final_lag_s"]

            # FALLING-EDGE CASE
            crossing, across_flagged = falling_edge_case(corner, folder, band, volts, hertz, vlock,
                                                         rising_delay(params))
            print(f"across_crossing_cycle = {crossing}")
            print(f"across_slips_flagged = {across_flagged}")
            print(f"across_cpu_s = {cpu_seconds() - spent:.1f}")
            spent = cpu_seconds()
            flagged += across_flagged

        # TRANSISTOR RUN
        if not args.skip_transistor:
            cycles = args.cycles or transistor_cycles(params, band, vlock, lag_estimate(params.pump, vlock))
            check = transistor_run(corner, folder, band, vlock, cycles, lock_lag, shift)
            check["cpu_s"] = cpu_seconds() - spent
            check_model = model_error(params, band, check)
            agreement = lockmeas.step_comparison(check["error_s"], check_model, PHASE_STEP)
            simulate, model_settled = model_simulator(params, band, check)
            fit = lockmeas.fit_model(check["error_s"], lock_lag - shift, simulate, PHASE_STEP)
            print(f"transistor_cycles = {check['cycles']}")
            print(f"transistor_wrong_counts = {check['wrong_counts']}")
            print(f"transistor_slips = {check['slips']}")
            print(f"transistor_initial_error_ns = {check['initial_error_s'] * 1e9:.4f}")
            print(f"transistor_vctrl_rise_mv = {check['vctrl_rise_mv']:.3f}")
            print(f"transistor_error_shrink_ps = {check['error_shrink_ps']:.2f}")
            print(f"transistor_model_ratio = {agreement['ratio']:.4f}")
            print(f"transistor_model_rms_pct = {agreement['error_pct']:.2f}")
            print(f"settled_error_ns = {(lock_lag - shift) * 1e9:.4f}")
            print(f"model_settled_error_ns = {model_settled * 1e9:.4f}")
            print(f"model_fit_gain = {fit['gain']:.4f}")
            print(f"model_fit_delay_ns = {fit['delay_cycles'] * REF_PERIOD * 1e9:.3f}")
            print(f"model_fit_level_ps = {fit['level_s'] * 1e12:.1f}")
            print(f"model_fit_rest_pct = {fit['rest_pct']:.2f}")
            print(f"model_error_pct = {fit['error_pct']:.2f}")
            print(f"transistor_cpu_s = {check['cpu_s']:.1f}")
            print(f"transistor_timepoints = {check['timepoints']}")
            slips += check["slips"]
            flagged += check["slips_flagged"]
            level = lock_lag - shift + fit["level_s"]
            fitted = simulate(fit["gain"], check["error_s"][0] - level, len(check["error_s"]) + 2)
            plot["transistor"] = {
                "cycle": list(range(check["cycles"] + 1)),
                "error_ns": list(1e9 * check["error_s"]),
                "model_error_ns": list(1e9 * check_model),
                "fitted_ns": list(1e9 * (level + lockmeas.delayed(fitted, fit["delay_cycles"], len(check["error_s"])))),
            }

        print(f"slips = {slips}")
        print(f"slips_flagged = {flagged}")
        print(f"lock_cpu_s = {cpu_seconds():.1f}")
        (folder / "lock_plot.json").write_text(json.dumps(plot) + "\n")
    except (BenchError, lockmeas.MeasurementError, ValueError) as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

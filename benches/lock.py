#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import lockmeas  # noqa: E402

# LOCK POINT
N = 8
F_CODE = 6554
FRAC = F_CODE / 65536
REF_PERIOD = 10e-9
TARGET_HZ = (N + FRAC) / REF_PERIOD
BLEED_OFFSET = 2e-9  # div lags ref by this in lock, since the bleed sinks current
PHASE_STEP = 2e-9    # applied as extra div lag, so it adds to the bleed offset
PRESET_V = 0.85
PRESET_LEAD = 1e-9  # preset is released this long before the first reference edge
TUNING_POINTS = (0.5, 0.65, 0.85, 1.05, 1.2)

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(Exception):
    pass


# NGSPICE
def run_deck(folder, name, text, minutes=30):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran over {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    fatal = [line for line in (done.stdout + done.stderr).splitlines()
             if re.search(r"(?i)^\s*(error|fatal)\b|simulation interrupted|timestep too small|no such vector", line)]
    if done.returncode != 0 or fatal:
        raise BenchError(f"{name}: ngspice failed ({fatal[:2] or done.returncode}); see {log}")
    return done.stdout


def effort(text):
    """CPU seconds and accepted time points of the transient, from ngspice's rusage."""
    found = figures(text.replace("(seconds)", ""), ["Transient analysis time", "Accepted timepoints"])
    return found["Transient analysis time"], int(found["Accepted timepoints"])


def figures(text, names):
    found = {}
    for name in names:
        match = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if not match:
            raise BenchError(f"no figure {name} in the output")
        value = float(match[-1])
        if not np.isfinite(value):
            raise BenchError(f"figure {name} is {value}")
        found[name] = value
    return found


def header(corner):
    return "\n".join([
        f"* {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {KIT_CELLS}",
        f".param vdd={corner['vdd']}",
        ".options method=trap",
    ])


def band_sources(band):
    lines = []
    for bit in range(5):
        level = "{vdd}" if band >> bit & 1 else "0"
        lines.append(f"vb{bit} b{bit}s 0 {level}")
        lines.append(f"xbb{bit} b{bit}s 0 0 vdd vdd b{bit} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


# OSCILLATOR AT ONE BAND AND CONTROL VOLTAGE
# The ring carries its real loads: the divider chain at ratio 8 on stage 1 and
# the two converters on stages 2 and 3.
def oscillator_deck(corner, band, vctrl):
    return f"""oscillator at band {band}, vctrl {vctrl}
{header(corner)}
.include {ROOT}/circuits/div_chain.sp
vsupply vdd 0 {{vdd}}
ven ens 0 {{vdd}}
ren ens en 1k
vctrl vcs 0 {vctrl}
rctrl vcs vctrl 13.7k
cctrl vctrl 0 2p
{band_sources(band)}
vratio3 r3 0 {{vdd}}
vratio2 r2 0 0
vratio1 r1 0 0
vratio0 r0 0 0
xbias vdd 0 en ib_vco ib_cp ib_cml bias_beta
xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xv2i vdd 0 en vctrl ib_vco iosc vco_v2i
xring vdd 0 iosc p1 n1 p2 n2 p3 n3 vco_ring
xband vdd 0 b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 vco_band
xdivider vdd 0 ib_cml p1 n1 r0 r1 r2 r3 div div_chain
xbuffer vdd 0 p2 n2 clk_pll cml2cmos
xdummy vdd 0 p3 n3 dummy_out cml2cmos
cdiv div 0 5f
cpll clk_pll 0 5f
.ic v(p1)={{vdd}} v(n1)=0.5
.control
set num_threads=1
tran 10p 24n 0 10p
meas tran tstart when v(p1)=v(n1) rise=4
meas tran tstop when v(p1)=v(n1) rise=12
let fhz = 8/(tstop - tstart)
echo "fhz = $&fhz"
quit
.endc
.end
"""


def oscillator_hz(corner, folder, band, vctrl):
    name = f"osc_b{band}_v{vctrl:.3f}".replace(".", "p")
    return figures(run_deck(folder, name, oscillator_deck(corner, band, vctrl)), ["fhz"])["fhz"]


def choose_band(corner, folder):
    """Bit by bit from the MSB at the preset voltage, then the nearer of b and b + 1, as the band search does."""
    band, measured = 0, {}
    for bit in reversed(range(5)):
        trial = band | 1 << bit
        measured[trial] = oscillator_hz(corner, folder, trial, PRESET_V)
        if measured[trial] <= TARGET_HZ:
            band = trial
    for candidate in (band, band + 1):
        if candidate <= 31 and candidate not in measured:
            measured[candidate] = oscillator_hz(corner, folder, candidate, PRESET_V)
    if band < 31 and abs(measured[band + 1] - TARGET_HZ) < abs(measured[band] - TARGET_HZ):
        band += 1
    return band, measured


def tuning_curve(corner, folder, band, at_preset):
    points = [v for v in TUNING_POINTS if v != PRESET_V]
    with ThreadPoolExecutor(4) as pool:
        found = dict(zip(points, pool.map(lambda v: oscillator_hz(corner, folder, band, v), points)))
    found[PRESET_V] = at_preset
    volts = np.array(sorted(found))
    hertz = np.array([found[v] for v in volts])
    if np.any(np.diff(hertz) <= 0):
        raise BenchError(f"band {band}: frequency does not rise with vctrl: {hertz}")
    if not hertz[0] <= TARGET_HZ <= hertz[-1]:
        raise BenchError(f"band {band} spans {hertz[0]/1e9:.4f} to {hertz[-1]/1e9:.4f} GHz, not the target")
    return volts, hertz


def lock_voltage(volts, hertz):
    return float(np.interp(TARGET_HZ, hertz, volts))


# SHARED PIECES OF THE LOOP DECKS
def reference_source(first_edge):
    return f"""vreference refs 0 pulse(0 {{vdd}} {first_edge:.4e} 50p 50p {REF_PERIOD/2 - 50e-12:.4e} {REF_PERIOD:.4e})
xrefbuffer refs 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2"""


# The phase detector is held idle by preset until just before the first
# reference edge, so that div edges of the divider's start-up state are not
# paired with it. The modulator's reset falls at 20 ps, ahead of the first
# start-up div edge (0.13 ns at ff), since its flops are unknown until then.
def control_sources(release):
    return f"""ven ens 0 {{vdd}}
ren ens en 1k
vpreset presets 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + 50e-12:.4e} 0)
xpresetbuffer presets 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
vrst rsts 0 pwl(0 {{vdd}} 10p {{vdd}} 20p 0 0.5n 0 0.55n {{vdd}})
arst [rsts] [rst_d] reset_bridge
vrestart restarts 0 0
arestart [restarts] [restart_d] reset_bridge
.model reset_bridge adc_bridge (in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12)
.model ratio_bridge dac_bridge (out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f t_rise=50p t_fall=50p)"""


# LOOP EDGES
# Div edges ahead of the first reference edge come from the divider's
# start-up state. They are dropped before pairing, so that the first
# reference edge is paired with the div edge that lags it.
def loop_edges(wave, record, vdd, first_ref):
    time, vectors = lockmeas.read_wrdata(wave)
    ref_edges = lockmeas.rising_edges(time, vectors[0], vdd / 2)
    div_edges = lockmeas.rising_edges(time, vectors[1], vdd / 2)
    record_times, record_ratios = lockmeas.read_ratio_record(record)
    ratios = lockmeas.match_ratios(div_edges, record_times, record_ratios, 1e-9)
    keep = div_edges > first_ref
    return time, vectors, ref_edges, div_edges[keep], ratios[keep]


def settled(wave, record, vdd, first_ref):
    _, _, ref_edges, div_edges, ratios = loop_edges(wave, record, vdd, first_ref)
    return lockmeas.lock_figures(ref_edges, div_edges, ratios, N, FRAC, start=first_ref - 1e-9)


# SETTLING RUN
# Bias, phase detector, pump and filter are transistors. The oscillator is a
# d_osc fitted to this corner's tuning curve at the chosen band, and the
# divider is a counting model with the modulator RTL inside.
def settle_deck(corner, volts, hertz, vlock, first_ref, stop, record):
    table_v = " ".join(f"{v:.4f}" for v in volts)
    table_f = " ".join(f"{f:.6e}" for f in hertz)
    vvp = ROOT / "build/rtl/settle_divider.vvp"
    return f"""settling run, behavioural oscillator and divider
{header(corner)}
vsupply vdd 0 {{vdd}}
{control_sources(first_ref - PRESET_LEAD)}
{reference_source(first_ref)}
xbias vdd 0 en ib_vco ib_cp ib_cml bias_beta
xvcoload ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1
xcmlload ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xpfd vdd 0 ref div preset up upb dn dnb pfd
xcp vdd 0 ib_cp up upb dn dnb cpout cp
xfilter vdd 0 cpout vctrl preset loop_filter
aoscillator vctrl vco_d oscillator
.model oscillator d_osc (cntl_array=[{table_v}] freq_array=[{table_f}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
adivider [vco_d rst_d restart_d] [div_d r3_d r2_d r1_d r0_d] divider
.model divider d_cosim simulation="ivlng" delay=300p
+ sim_args=["{vvp}" "+n={N}" "+f={F_CODE}" "+record+{record}"]
adivout [div_d] [div_a] ratio_bridge
xdivbuffer div_a 0 0 vdd vdd div sky130_fd_sc_hd__buf_2
cdiv div 0 5f
.ic v(xfilter.nc1)={vlock:.5f} v(cpout)={vlock:.5f} v(vctrl)={vlock:.5f}
.save v(ref) v(div) v(vctrl)
.control
set num_threads=1
tran 5p {stop:.4e} 0 10p
wrdata settle_wave.txt v(ref) v(div) v(vctrl)
rusage all
echo "settle_done = 1"
quit
.endc
.end
"""


def first_div_edge(corner, folder, name, deck_for):
    """The first div edge with the reference held low: it comes before any reference edge can move it."""
    run_deck(folder, name, deck_for(first_ref=1.0, stop=40e-9))
    time, vectors = lockmeas.read_wrdata(folder / f"{name.split('_')[0]}_wave.txt")
    edges = lockmeas.rising_edges(time, vectors[1], corner["vdd"] / 2)
    for previous, edge in zip(edges, edges[1:]):
        if edge > 8e-9 and edge - previous > 6e-9:
            return float(edge)
    raise BenchError(f"{name}: no regular div edge in 40 ns: {edges}")


def settling_run(corner, folder, volts, hertz, vlock, stop):
    record = folder / "settle_ratio.txt"

    def deck(first_ref, stop):
        return settle_deck(corner, volts, hertz, vlock, first_ref, stop, record)

    first_div = first_div_edge(corner, folder, "settle_probe", deck)
    first_ref = first_div - BLEED_OFFSET - PHASE_STEP
    output = run_deck(folder, "settle", deck(first_ref, stop))
    result = settled(folder / "settle_wave.txt", record, corner["vdd"], first_ref)
    result["cpu_s"], result["timepoints"] = effort(output)
    return result


# TRANSISTOR RUN
# The whole analog top on transistors, started at the lock point, with the
# modulator RTL driving the ratio pins through kit buffers.
def transistor_deck(corner, band, vlock, first_ref, stop, record):
    vvp = ROOT / "build/rtl/mash11_cosim.vvp"
    return f"""whole loop on transistors, started in lock
{header(corner)}
.include {ROOT}/circuits/div_chain.sp
.include {ROOT}/circuits/pll_core.sp
vsupply vdd 0 {{vdd}}
{control_sources(first_ref - PRESET_LEAD)}
{reference_source(first_ref)}
{band_sources(band)}
vselect sels 0 {{vdd}}
xselectbuffer sels 0 0 vdd vdd sel_pll sky130_fd_sc_hd__buf_2
xpll vdd 0 ref en b0 b1 b2 b3 b4 r0 r1 r2 r3 div preset sel_pll clk_out pll_core
carray clk_out 0 1p
adivin [div] [div_d] reset_bridge
amodulator [div_d rst_d restart_d] [r3_d r2_d r1_d r0_d] modulator
.model modulator d_cosim simulation="ivlng" delay=300p
+ sim_args=["{vvp}" "+n={N}" "+f={F_CODE}" "+record+{record}"]
aratio [r3_d r2_d r1_d r0_d] [r3_a r2_a r1_a r0_a] ratio_bridge
xr3 r3_a 0 0 vdd vdd r3 sky130_fd_sc_hd__buf_2
xr2 r2_a 0 0 vdd vdd r2 sky130_fd_sc_hd__buf_2
xr1 r1_a 0 0 vdd vdd r1 sky130_fd_sc_hd__buf_2
xr0 r0_a 0 0 vdd vdd r0 sky130_fd_sc_hd__buf_2
.ic v(xpll.xfilter.nc1)={vlock:.5f} v(xpll.cpout)={vlock:.5f} v(xpll.vctrl)={vlock:.5f}
.ic v(xpll.p1)={{vdd}} v(xpll.n1)=0.5
.save v(ref) v(div) v(xpll.vctrl) v(xpll.p1) v(xpll.n1)
.control
set num_threads=1
tran 5p {stop:.4e} 0 5p
wrdata transistor_wave.txt v(ref) v(div) v(xpll.vctrl) v(xpll.p1) v(xpll.n1)
rusage all
echo "transistor_done = 1"
quit
.endc
.end
"""


def transistor_run(corner, folder, band, vlock, cycles, whole=False):
    record = folder / "transistor_ratio.txt"

    def deck(first_ref, stop):
        return transistor_deck(corner, band, vlock, first_ref, stop, record)

    first_div = first_div_edge(corner, folder, "transistor_probe", deck)
    first_ref = first_div - BLEED_OFFSET - PHASE_STEP
    stop = first_ref + (cycles + 0.5) * REF_PERIOD
    output = run_deck(folder, "transistor", deck(first_ref, stop), minutes=600 if whole else 60)
    cpu, timepoints = effort(output)
    if whole:
        result = settled(folder / "transistor_wave.txt", record, corner["vdd"], first_ref)
        result["cpu_s"], result["timepoints"] = cpu, timepoints
        return result

    time, vectors, ref_edges, div_edges, ratios = loop_edges(folder / "transistor_wave.txt", record, corner["vdd"], first_ref)
    vco_edges = lockmeas.rising_edges(time, vectors[3] - vectors[4], 0.0)
    wrong = lockmeas.count_errors(vco_edges, div_edges, ratios, start=first_ref)
    missing, extra = lockmeas.count_slips(ref_edges, div_edges, first_ref - 1e-9)
    paired = lockmeas.lock_figures(ref_edges, div_edges, ratios, N, FRAC, start=first_ref - 1e-9,
                                   block=2, window=2 * REF_PERIOD)["error_s"]

    # The extra lag must shrink, and vctrl must rise to take it out.
    vctrl = vectors[2]
    rise = float(np.interp(ref_edges[-1], time, vctrl) - np.interp(ref_edges[0], time, vctrl))
    shrink = float(abs(paired[0] - BLEED_OFFSET) - abs(paired[-1] - BLEED_OFFSET))
    return {
        "wrong_counts": wrong,
        "slips": missing + extra,
        "vctrl_rise_mv": 1e3 * rise,
        "error_shrink_ps": 1e12 * shrink,
        "cycles": len(paired) - 1,
        "cpu_s": cpu,
        "timepoints": timepoints,
    }


def corner_from_environment():
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise BenchError(f"not run by signoff: {missing} is not set") from None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--settle-us", type=float, default=3.0)
    parser.add_argument("--cycles", type=int, default=10)
    parser.add_argument("--skip-transistor", action="store_true")
    parser.add_argument("--skip-settle", action="store_true")
    parser.add_argument("--whole", action="store_true", help="the whole settling time on transistors alone")
    args = parser.parse_args(argv)

    try:
        corner = corner_from_environment()
        folder = corner["folder"]
        band, measured = choose_band(corner, folder)
        volts, hertz = tuning_curve(corner, folder, band, measured[band])
        vlock = lock_voltage(volts, hertz)
        print(f"band = {band}")
        print(f"vctrl_lock_v = {vlock:.4f}")
        print(f"kvco_mhz_per_v = {np.polyfit(volts, hertz, 1)[0] / 1e6:.2f}")

        slips = 0
        if args.whole:
            whole = transistor_run(corner, folder, band, vlock, int(round(args.settle_us * 1e-6 / REF_PERIOD)), whole=True)
            print(f"whole_residual_pct = {whole['residual_pct']:.4f}")
            print(f"whole_slips = {whole['slips']}")
            print(f"whole_initial_error_ns = {whole['initial_error_s'] * 1e9:.4f}")
            print(f"whole_cpu_min = {whole['cpu_s'] / 60:.1f}")
            print(f"whole_timepoints = {whole['timepoints']}")
            return 0
        if not args.skip_settle:
            settle = settling_run(corner, folder, volts, hertz, vlock, args.settle_us * 1e-6)
            print(f"settle_residual_pct = {settle['residual_pct']:.4f}")
            print(f"settle_slips = {settle['slips']}")
            print(f"settle_initial_error_ns = {settle['initial_error_s'] * 1e9:.4f}")
            print(f"settle_cpu_s = {settle['cpu_s']:.1f}")
            print(f"settle_timepoints = {settle['timepoints']}")
            print(f"residual_pct = {settle['residual_pct']:.4f}")
            slips += settle["slips"]

        if not args.skip_transistor:
            check = transistor_run(corner, folder, band, vlock, args.cycles)
            print(f"transistor_cycles = {check['cycles']}")
            print(f"transistor_wrong_counts = {check['wrong_counts']}")
            print(f"transistor_slips = {check['slips']}")
            print(f"transistor_vctrl_rise_mv = {check['vctrl_rise_mv']:.3f}")
            print(f"transistor_error_shrink_ps = {check['error_shrink_ps']:.2f}")
            print(f"transistor_cpu_s = {check['cpu_s']:.1f}")
            print(f"transistor_timepoints = {check['timepoints']}")
            slips += check["slips"]

        print(f"slips = {slips}")
    except (BenchError, lockmeas.MeasurementError) as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import blocks

RING_NODES = ("p1", "n1", "p2", "n2", "p3", "n3")

# The kick transient is most of the jitter estimate's run time. At 150 steps a period rather
# than 200 it costs 28 % less, and every source at ss moves by under 1 %. At 100 steps the
# ring's flicker share moved by 4 %.
STEPS_PER_PERIOD = 150
START_PERIODS = 12
KICK_WIDTH_S = 10e-12
KICK_NODE = "p1"
RING_NOISE_SWEEP = "dec 1 1e4 1e10"
SPECTRUM_SWEEP = "dec 4 1e3 1e8"
SLOPE_STEP_V = 0.02
PUMP_STATES = ("off", "up", "dn")


@dataclass
class KickPlan:
    times: np.ndarray
    charges: np.ndarray
    start_s: float
    stop_s: float
    width_s: float
    period_s: float


def kick_plan(output_hz, phases, doubled_every, charge, spacing_periods):
    period = 1 / output_hz
    start = START_PERIODS * period
    nominal, charges = [], []
    for j in range(phases):
        nominal.append(j / phases)
        charges.append(charge)
        if j % doubled_every == 0:
            nominal.append(j / phases)
            charges.append(2 * charge)
    slots = start + 2 * period + spacing_periods * period * np.arange(len(nominal))
    times = slots + np.array(nominal) * period
    return KickPlan(times, np.array(charges), start, times[-1] + spacing_periods * period, KICK_WIDTH_S, period)


# OUTPUT FILES
def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise blocks.BenchError(f"{path.name}: {error.strerror}") from None
    header = lines[0].split() if lines else []
    if header != list(names):
        raise blocks.BenchError(f"{path.name}: columns {header} are not {list(names)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise blocks.BenchError(f"{path.name}: unreadable rows") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise blocks.BenchError(f"{path.name}: {data.shape[0] if data.ndim == 2 else 0} rows, short or not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def read_spectrum(path, expected=None):
    table = read_table(path, ["frequency", "onoise_spectrum"])
    freq, density = table["frequency"], table["onoise_spectrum"] ** 2
    if np.any(np.diff(freq) <= 0) or np.any(density <= 0):
        raise blocks.BenchError(f"{path.name}: frequencies not rising or density not positive")
    if expected is not None and not np.allclose(freq, expected, rtol=1e-6):
        raise blocks.BenchError(f"{path.name}: frequencies differ from the first analysis")
    return freq, density


# Instances are built from each cell's own port list, so that a changed port fails here by name
# rather than connecting the wrong net.
def instance(name, cell, nodes):
    ports = blocks.subckt_ports(cell)
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise blocks.BenchError(f"{cell} has ports that the noise decks do not know: {unknown}")
    return f"{name} " + " ".join(nodes[port] for port in ports) + f" {cell}"


RING_PORTS = {"vdd": "vdd", "vss": "0", "iosc": "iosc", **{node: node for node in RING_NODES}}
BAND_PORTS = {"vdd": "vdd", "vss": "0", **{f"b{bit}": f"b{bit}" for bit in range(5)}, **{node: node for node in RING_NODES}}
PUMP_PORTS = {"vdd": "vdd", "vss": "0", "ib_cp": "ib_cp", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "out": "out"}


# A noise analysis that aborts shifts the numbering of the later plots, so the log is searched
# for it as well as for the errors that run_deck catches.
def run(folder, name, text):
    folder = Path(folder)
    output = blocks.run_deck(folder, name, text)
    log = (folder / f"{name}.log").read_text()
    if re.search(r"(?i)simulation\(s\) aborted|analysis aborted", log):
        raise blocks.BenchError(f"{name}: an analysis aborted; see {folder / name}.log")
    return output


def noise_lines(plot, name):
    return f"setplot noise{plot}\nwrdata {name} onoise_spectrum"


SUPPLY = """vsupply vdd 0 {vdd}
ven ens 0 {vdd}
xenbuffer ens 0 0 vdd vdd en sky130_fd_sc_hd__buf_2"""

CONTROL_HEAD = "set num_threads=1\nset wr_singlescale\nset wr_vecnames"

# A noise analysis needs an input source with an AC value. This one sits on its own node, so
# neither it nor its resistor adds to the output. ngspice refuses .noise under KLU, so the
# noise decks select the default solver after any option that the header brings.
NOISE_INPUT = "vnoisein nin 0 dc 0 ac 1\nrnoisein nin 0 1\n.options sparse"


# RING TRANSIENT WITH CHARGE KICKS
# The converters on the first divider cell's outputs are left off, as in the
# tuning table's band runs, because they load the ring only through that cell.
def kick_source(plan):
    points = ["0 0"]
    for time, charge in zip(plan.times, plan.charges):
        peak = 2 * charge / plan.width_s
        half = plan.width_s / 2
        points += [f"{time - half:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + half:.6e} 0"]
    body = "\n".join(f"+ {p}" for p in points)
    return f"ikick 0 {KICK_NODE} pwl(\n{body}\n+ )"


def isf_deck(corner, band, vctrl, plan, output):
    step = plan.period_s / STEPS_PER_PERIOD
    saved = " ".join(f"v({node})" for node in RING_NODES + ("iosc",))
    return f"""ring kicks at band {band}, vctrl {vctrl:.4f} V
{blocks.header(corner)}
{SUPPLY}
{blocks.oscillator_lines(band, chain=False, converters=False)}
{blocks.control_source(vctrl)}
{blocks.start_condition()}
{kick_source(plan)}
.control
{CONTROL_HEAD}
save {saved}
tran {step:.4e} {plan.stop_s:.6e} 0 {step:.4e}
wrdata {output} {saved}
quit
.endc
.end
"""


def run_isf(corner, folder, band, vctrl, plan):
    name = f"noise_kicks_b{band}"
    output = f"{name}.txt"
    run(folder, name, isf_deck(corner, band, vctrl, plan, output))
    table = read_table(folder / output, ["time"] + [f"v({node})" for node in RING_NODES + ("iosc",)])
    wave = {name.strip("v()"): values for name, values in table.items()}
    if wave["time"][-1] < plan.stop_s * (1 - 1e-6):
        raise blocks.BenchError(f"{name}: transient ended at {wave['time'][-1]:.4e} s")
    return wave


# RING DEVICE NOISE AT POINTS OF THE CYCLE
# Every ring node and iosc is held at the voltage the transient passed through, and the noise
# current into p1 is read as the voltage of a unit transresistance on its holding source.
def ring_noise_deck(corner, band, held, prefix):
    count = len(held["p1"])
    holds = "\n".join(f"vhold_{node} {node} 0 dc {held[node][0]:.6f}" for node in RING_NODES + ("iosc",))
    steps = []
    for k in range(count):
        alters = "\n".join(f"alter vhold_{node} dc = {held[node][k]:.6f}" for node in RING_NODES + ("iosc",))
        analysis = f"noise v(sense) vnoisein {RING_NOISE_SWEEP}"
        steps.append(f"{alters}\n{analysis}\n{noise_lines(2 * k + 1, f'{prefix}_{k}.txt')}")
    body = "\n".join(steps)
    return f"""ring device noise at {count} points of the cycle, band {band}
{blocks.header(corner)}
vsupply vdd 0 dc {corner['vdd']}
{blocks.band_sources(band)}
{NOISE_INPUT}
{holds}
hsense sense 0 vhold_{KICK_NODE} 1
{instance("xring", "vco_ring", RING_PORTS)}
{instance("xband", "vco_band", BAND_PORTS)}
.control
{CONTROL_HEAD}
{body}
quit
.endc
.end
"""


def run_ring_noise(corner, folder, band, held):
    prefix = f"noise_ring_b{band}"
    run(folder, prefix, ring_noise_deck(corner, band, held, prefix))
    freq, first = read_spectrum(folder / f"{prefix}_0.txt")
    spectra = [first] + [read_spectrum(folder / f"{prefix}_{k}.txt", freq)[1] for k in range(1, len(held["p1"]))]
    return freq, spectra


# CURRENT PATH
# The ring's own iosc pin is moved to a node of its own, so that the held iosc carries the V-to-I
# and bias noise alone and none of the ring's devices at their balanced point.
def detach_ring(lines):
    out, moved = [], 0
    for line in lines.split("\n"):
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == "vco_ring":
            if fields[3] != "iosc":
                raise blocks.BenchError(f"ring instance has {fields[3]} where iosc was expected: {line}")
            fields[3] = "iosc_ring"
            line = " ".join(fields)
            moved += 1
        out.append(line)
    if moved != 1:
        raise blocks.BenchError(f"expected one vco_ring instance in the oscillator lines, found {moved}")
    return "\n".join(out)


def current_path_deck(corner, band, vctrl, iosc_v, prefix):
    lines = detach_ring(blocks.oscillator_lines(band, chain=False))
    low, high = vctrl - SLOPE_STEP_V, vctrl + SLOPE_STEP_V
    return f"""current path noise at band {band}, vctrl {vctrl:.4f} V
{blocks.header(corner)}
{SUPPLY}
{lines}
vcontrol vctrl 0 dc {vctrl:.6f}
vhold_iosc iosc 0 dc {iosc_v:.6f}
vhold_ring iosc_ring 0 dc {iosc_v:.6f}
hsense sense 0 vhold_iosc 1
{NOISE_INPUT}
.control
{CONTROL_HEAD}
dc vcontrol {low:.6f} {high:.6f} {SLOPE_STEP_V:.6f}
wrdata {prefix}_dc.txt i(vhold_iosc)
noise v(sense) vnoisein {SPECTRUM_SWEEP}
{noise_lines(1, f'{prefix}.txt')}
quit
.endc
.end
"""


def run_current_path(corner, folder, band, vctrl, iosc_v):
    prefix = f"noise_iosc_b{band}"
    run(folder, prefix, current_path_deck(corner, band, vctrl, iosc_v, prefix))
    sweep = read_table(folder / f"{prefix}_dc.txt", ["v-sweep", "i(vhold_iosc)"])
    if sweep["v-sweep"].size != 3:
        raise blocks.BenchError(f"{prefix}: the slope sweep has {sweep['v-sweep'].size} points, not 3")
    slope = abs((sweep["i(vhold_iosc)"][2] - sweep["i(vhold_iosc)"][0]) / (2 * SLOPE_STEP_V))
    if slope <= 0:
        raise blocks.BenchError(f"{prefix}: iosc does not move with vctrl")
    freq, density = read_spectrum(folder / f"{prefix}.txt")
    return freq, density, slope


# PUMP
# The pump is fed from bias_beta, with its output held at each lock voltage. The up and down
# inputs sit at the logic levels of each state, since only the settled states are analysed.
def pump_deck(corner, volts, prefix):
    vdd = corner["vdd"]
    levels = {"off": (0, vdd, 0, vdd), "up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0)}
    steps, plot = [], 1
    for k, volt in enumerate(volts):
        for state in PUMP_STATES:
            up, upb, dn, dnb = levels[state]
            steps.append(f"alter vout dc = {volt:.6f}\nalter vup dc = {up}\nalter vupb dc = {upb}\n"
                         f"alter vdn dc = {dn}\nalter vdnb dc = {dnb}\n"
                         f"noise v(sense) vnoisein {SPECTRUM_SWEEP}\n{noise_lines(plot, f'{prefix}_{k}_{state}.txt')}")
            plot += 2
    body = "\n".join(steps)
    return f"""pump output noise at {len(volts)} lock voltages
{blocks.header(corner)}
{SUPPLY}
{blocks.bias_lines("")}
{instance("xpump", "cp", PUMP_PORTS)}
vup up 0 dc 0
vupb upb 0 dc {vdd}
vdn dn 0 dc 0
vdnb dnb 0 dc {vdd}
vout out 0 dc {volts[0]:.6f}
hsense sense 0 vout 1
{NOISE_INPUT}
.control
{CONTROL_HEAD}
{body}
quit
.endc
.end
"""


def run_pump_noise(corner, folder, volts):
    prefix = "noise_pump"
    run(folder, prefix, pump_deck(corner, volts, prefix))
    freq = read_spectrum(folder / f"{prefix}_0_off.txt")[0]
    states = []
    for k in range(len(volts)):
        states.append(tuple(read_spectrum(folder / f"{prefix}_{k}_{state}.txt", freq)[1] for state in PUMP_STATES))
    return freq, states

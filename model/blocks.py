import json
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

REF_HZ = 100e6
PUMP_VOLTS = (0.5, 0.85, 1.2)
TUNING_VOLTS = (0.5, 0.675, 0.85, 1.025, 1.2)
STEP_S = 20e-12  # reads a ring 0.1 % slow before the trapezoidal correction
WORKERS = 2


class BenchError(Exception):
    pass


# CORNER
def corner_from_environment():
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
        }
    except (KeyError, ValueError) as missing:
        raise BenchError(f"not run by signoff: {missing}") from None


# NGSPICE
def run_deck(folder, name, text, minutes=30, pauses=False):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran over {minutes} minutes") from None
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    lines = output.splitlines()
    fatal = [line for index, line in enumerate(lines)
             if re.search(r"(?i)^\s*(error|fatal)\b|simulation interrupted|timestep too small|no such vector"
                          r"|measure .* failed|failed to converge", line)
             and not (pauses and requested_pause(lines, index))]
    if done.returncode != 0 or fatal:
        raise BenchError(f"{name}: ngspice failed ({fatal[:2] or done.returncode}); see {log}")
    return done.stdout


# A deck that stops itself on a condition ("stop when") and then resumes or
# quits makes ngspice print "condition met" and then "simulation
# interrupted". A stop that falls inside a time step is reported as "Too many
# iterations without convergence" between the two, so only the pair within
# three lines is taken as intended.
def requested_pause(lines, index):
    if re.match(r"^\s*(tran )?simulation interrupted\s*$", lines[index]) is None:
        return False
    before = [line.strip() for line in lines[:index] if line.strip()][-3:]
    return any(re.match(r"^\d+\s*: condition met: stop\b", line) for line in before)


def figures(text, names):
    found = {}
    for name in names:
        match = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not match:
            raise BenchError(f"no figure {name} in the output")
        try:
            value = float(match[-1])
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {match[-1]!r}") from None
        if not np.isfinite(value):
            raise BenchError(f"figure {name} is {value}")
        found[name] = value
    return found


def read_columns(path, count):
    """wrdata output: time then value for every vector, so the values sit in the odd columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != 2 * count or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: {data.shape} is not {count} waveforms")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def crossings(time, wave, level=0.0, rising=True):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1]] if rising else index[~above[index + 1]]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


# DECK PIECES
def header(corner, cells=True):
    return "\n".join([
        f"* {corner['name']}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        *([f".include {KIT_CELLS}"] if cells else []),
        f".param vdd={corner['vdd']}",
        ".options method=trap",
    ])


def band_sources(band, tag=""):
    if not 0 <= band <= 31:
        raise BenchError(f"band {band} is not 0 to 31")
    lines = []
    for bit in range(5):
        level = "{vdd}" if band >> bit & 1 else "0"
        lines.append(f"vb{bit}{tag} b{bit}s{tag} 0 {level}")
        lines.append(f"xbb{bit}{tag} b{bit}s{tag} 0 0 vdd vdd b{bit}{tag} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def ratio_sources(ratio, tag=""):
    if not 8 <= ratio <= 15:
        raise BenchError(f"static ratio {ratio} needs r3 high")
    lines = []
    for bit in range(4):
        level = "{vdd}" if ratio >> bit & 1 else "0"
        lines.append(f"vr{bit}{tag} r{bit}s{tag} 0 {level}")
        lines.append(f"xrb{bit}{tag} r{bit}s{tag} 0 0 vdd vdd r{bit}{tag} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def subckt_ports(cell):
    text = (ROOT / "circuits" / f"{cell}.sp").read_text()
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    if not match:
        raise BenchError(f"circuits/{cell}.sp has no .subckt {cell}")
    return match.group(1).split()


def v2i_line(tag="", preset="0"):
    nodes = {"vdd": "vdd", "vss": "0", "en": "en", "vctrl": f"vctrl{tag}", "ib_vco": f"ib_vco{tag}",
             "iosc": f"iosc{tag}", "preset": preset}
    ports = subckt_ports("vco_v2i")
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise BenchError(f"vco_v2i has ports that the oscillator decks do not know: {unknown}")
    return f"xv2i{tag} " + " ".join(nodes[port] for port in ports) + " vco_v2i"


# OSCILLATOR
# With chain false the first cell keeps its two converters but cells 2 and 3
# are left off. They hang on the converter outputs, never on the ring, and
# leave its frequency unchanged to 1e-5 while costing a third of the run.
# With converters false as well, the two converters on the first cell's
# outputs and their loads go too. They load the ring only through that cell,
# and at tt the quick reads of bands 5 and 31 moved by under 1e-5 without
# them while the run took a quarter less time.
def oscillator_lines(band, tag="", chain=True, ratio=8, preset="0", converters=True):
    t = tag
    if chain:
        divider = f"""xdivider{t} vdd 0 ib_cml{t} p1{t} n1{t} r0{t} r1{t} r2{t} r3{t} div{t} div_chain
{ratio_sources(ratio, t)}"""
    elif converters:
        divider = f"""xcell1{t} vdd 0 ib_cml{t} p1{t} n1{t} 0 0 op{t} on{t} mop{t} mon{t} cml_div23
xclock2{t} vdd 0 op{t} on{t} clk2{t} cml2cmos
xdivout{t} vdd 0 mop{t} mon{t} div{t} cml2cmos_dc
cclk2{t} clk2{t} 0 4f"""
    else:
        divider = f"xcell1{t} vdd 0 ib_cml{t} p1{t} n1{t} 0 0 op{t} on{t} mop{t} mon{t} cml_div23"
    bits = "\n".join(f"vb{bit}{t} b{bit}s{t} 0 {'{vdd}' if band >> bit & 1 else '0'}\nrb{bit}{t} b{bit}s{t} b{bit}{t} 2k"
                     for bit in range(5))
    div_load = f"cdiv{t} div{t} 0 5f\n" if chain or converters else ""
    return f"""xbias{t} vdd 0 en ib_vco{t} ib_cp{t} ib_cml{t} bias_beta
xcpload{t} ib_cp{t} ib_cp{t} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
{v2i_line(t, preset)}
xring{t} vdd 0 iosc{t} p1{t} n1{t} p2{t} n2{t} p3{t} n3{t} vco_ring
xband{t} vdd 0 b0{t} b1{t} b2{t} b3{t} b4{t} p1{t} n1{t} p2{t} n2{t} p3{t} n3{t} vco_band
{bits}
{divider}
xbuffer{t} vdd 0 p2{t} n2{t} clk_pll{t} cml2cmos
xdummy{t} vdd 0 p3{t} n3{t} dummy_out{t} cml2cmos
{div_load}cpll{t} clk_pll{t} 0 5f
cdummy{t} dummy_out{t} 0 5f"""


CONVERTER_NODES = re.compile(r"^v\((clk2|div|xclock2\..*|xdivout\..*)\)$")
OSCILLATOR_INCLUDE = f".include {ROOT}/circuits/div_chain.sp"


def control_source(volts, tag=""):
    return f"vctrl{tag} vcs{tag} 0 {volts:.4f}\nrctrl{tag} vcs{tag} vctrl{tag} 1k"


# Stage 1 starts split so that the ring does not sit at its balanced point.
# The loads' coupling capacitors and the ib_vco mirror gate then take tens of
# nanoseconds to reach their running charge, because the split start charges
# them away from their running level. Edges 4 to 12 read 0.2 % low, and the
# reading is within 0.015 % from edge 60 and 0.005 % from edge 80.
def start_condition(tag=""):
    return f".ic v(p1{tag})={{vdd}} v(n1{tag})=0.5"


# SWEEPS
# One oscillator is stepped through its points by alter, each point a fresh
# transient from the same start. ngspice's set-up time grows faster than the
# device count, so a second oscillator in the deck costs more than a second
# process. A point's length comes from the frequency of an earlier, slower
# point. The first rising crossing comes within a period of the start, so
# the last edge plus 0.8 periods is enough. A quick point that follows one
# with the same edges stops EDGE_TAIL_PERIODS of that point after its last
# edge instead. The levels of a band run start from the same snapshot, and
# at tt, ss and ff the first crossing kept its phase to within 0.06 periods
# over every band and level, so a faster level reaches its last edge
# earlier. The shorter runs still moved the quick readings of band 31 by up
# to 4e-5 at tt.
@dataclass
class Point:
    band: int
    vctrl: float
    first: int
    last: int
    step_s: float
    stop_s: float = 0.0  # fixed length, or 0 to scale from the point named by after
    after: int = -1
    wave: str = ""       # file for the ring and div waveforms, with chain
    late: bool = False   # edges counted within the last periods of a run to edge 66.8
    keep: float = 0.0    # periods kept at the end of a late run, else last + 1.2
    snapshot: str = ""   # binary raw file of every node over those last periods


EDGE_TAIL_PERIODS = 0.3


def follows(points, point):
    if point.late or point.stop_s > 0 or not 0 <= point.after < len(points):
        return False
    earlier = points[point.after]
    return not earlier.late and (earlier.first, earlier.last) == (point.first, point.last)


def sweep_deck(corner, points, chain=False, start=None, options="", converters=True):
    steps = []
    for k, point in enumerate(points):
        steps.append(f"* point {k}: band {point.band}, vctrl {point.vctrl}")
        steps += [f"alter vb{bit} dc = {corner['vdd'] if point.band >> bit & 1 else 0}" for bit in range(5)]
        steps.append(f"alter vctrl dc = {point.vctrl:.4f}")
        if point.late:
            steps.append(f"let stop = 1e-10*(floor({SETTLED_EDGES[1] + 0.8}/$f{point.after}/1e-10) + 1)")
            steps.append(f"let keep = stop - {point.keep or point.last + 1.2}/$f{point.after}")
            steps.append(f"tran {point.step_s:.3e} $&stop $&keep {point.step_s:.3e}")
        else:
            if point.stop_s > 0:
                steps.append(f"let stop = {point.stop_s:.4e}")
            elif follows(points, point):
                steps.append(f"let stop = 1e-10*(floor(($t{point.after} + {EDGE_TAIL_PERIODS}/$f{point.after})/1e-10) + 1)")
            else:
                steps.append(f"let stop = 1e-10*(floor({point.last + 0.8}/$f{point.after}/1e-10) + 1)")
            steps.append(f"tran {point.step_s:.3e} $&stop 0 {point.step_s:.3e}")
        for edge in range(point.first, point.last + 1):
            steps.append(f"meas tran p{k}e{edge} when v(p1)=v(n1) rise={edge}")
            steps.append(f'echo "p{k}e{edge} = $&p{k}e{edge}"')
        steps.append(f"let f{k} = {point.last - point.first}/(p{k}e{point.last} - p{k}e{point.first})")
        steps.append(f'set f{k} = "$&f{k}"')
        if any(follows(points, later) and later.after == k for later in points):
            steps.append(f'set t{k} = "$&p{k}e{point.last}"')
        if chain and point.wave:
            steps.append(f"wrdata {point.wave} v(p1)-v(n1) v(div)")
        if point.snapshot:
            steps += ["set filetype=binary", f"write {point.snapshot}"]
        steps.append("destroy all")
    first = points[0]
    return f"""oscillator sweep
{header(corner, cells=converters)}
{options}
{OSCILLATOR_INCLUDE if chain else ""}
vsupply vdd 0 {{vdd}}
ven ens 0 {{vdd}}
ren ens en 1k
{oscillator_lines(first.band, chain=chain, converters=converters)}
{control_source(first.vctrl)}
{start or start_condition()}
{"" if any(point.snapshot for point in points) else ".save v(p1) v(n1)" + (" v(div)" if chain else "")}
.control
set num_threads=1
{chr(10).join(steps)}
echo "sweep_done = 1"
quit
.endc
.end
"""


def sweep_frequencies(output, points, name):
    names = [f"p{k}e{edge}" for k, point in enumerate(points) for edge in range(point.first, point.last + 1)]
    found = figures(output, names + ["sweep_done"])
    result = []
    for k, point in enumerate(points):
        edges = np.array([found[f"p{k}e{edge}"] for edge in range(point.first, point.last + 1)])
        periods = np.diff(edges)
        if np.any(periods <= 0) or np.ptp(periods) > 0.02 * np.mean(periods):
            raise BenchError(f"{name} point {k} (band {point.band}, {point.vctrl} V): periods {periods * 1e12} ps")
        result.append(trapezoidal_hz((point.last - point.first) / (edges[-1] - edges[0]), point.step_s))
    return result


def run_sweep(corner, folder, name, points, chain=False, start=None, options="", converters=True):
    deck = sweep_deck(corner, points, chain, start, options, converters)
    return sweep_frequencies(run_deck(folder, name, deck), points, name)


# Trapezoidal integration runs an oscillator slow by (2 pi f h)^2 / 12. At
# 881 MHz that is 0.025 % at 10 ps and 0.10 % at 20 ps, and the readings at
# 10, 20 and 40 ps agree with it to 0.03 %.
def trapezoidal_hz(hz, step_s):
    return hz * (1 + (2 * np.pi * hz * step_s) ** 2 / 12)


# A low guess of the frequency only sets how long the first run lasts.
def guess_hz(band, vctrl):
    return 0.55e9 * (1 + 0.035 * band) * (1 + 0.25 * (vctrl - 0.5))


QUICK_STEP_S = 30e-12
QUICK_EDGES = (2, 4)
SETTLED_EDGES = (60, 66)
LATE_EDGES = (1, 4)


def settled_points(band, vctrl, offset=0, snapshot="", wave="", step_s=STEP_S):
    """A short read that sets the length of the settled one."""
    return [Point(band, vctrl, *QUICK_EDGES, QUICK_STEP_S, stop_s=(QUICK_EDGES[1] + 1.5) / (0.6 * guess_hz(band, vctrl))),
            Point(band, vctrl, *LATE_EDGES, step_s, after=offset, late=True, snapshot=snapshot, wave=wave,
                  keep=DELAY_KEEP_PERIODS if wave else 0.0)]


def oscillator_hz(corner, folder, band, vctrl, start=None, options=""):
    name = f"osc_b{band}_v{vctrl:.3f}".replace(".", "p")
    return run_sweep(corner, folder, name, settled_points(band, vctrl), start=start, options=options)[1]


# SNAPSHOT START
# A settled run of one band writes every node over its last periods. The
# table's runs start from its last instant by .ic, so the ring, its loads'
# coupling capacitors and the open plates of the bank start at their running
# charge. The bias and the V-to-I are left to the operating point, because
# they follow the control level. An open plate takes the running level of
# the open plate on the same ring node, and a closed one is left to its switch.
UNFORCED = re.compile(r"^v\((vdd|ens|en|b\ds|b\d|vcs|vctrl|iosc|ib_vco|ib_cp|ib_cml|xband\.on\d|xv2i\..*|xbias\..*)\)$")
PLATE = re.compile(r"^v\(xband\.([pn]\d)x(\d)\)$")


def read_snapshot(path):
    """Node voltages at the last point of an ngspice binary raw file."""
    try:
        raw = Path(path).read_bytes()
        head, data = raw.split(b"Binary:\n", 1)
        lines = head.decode().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
    except (OSError, ValueError, StopIteration, IndexError) as error:
        raise BenchError(f"{path}: not an ngspice binary raw file ({error})") from None
    values = np.frombuffer(data[:len(data) // (8 * count) * 8 * count], dtype=np.float64).reshape(-1, count)
    if len(values) == 0 or not np.all(np.isfinite(values[-1])):
        raise BenchError(f"{path}: no finite last point")
    return dict(zip(names, values[-1]))


def snapshot_start(snapshot, band, open_bit, converters=True):
    lines = []
    for name, value in snapshot.items():
        if not name.startswith("v(") or "#" in name or UNFORCED.match(name):
            continue
        if not converters and CONVERTER_NODES.match(name):
            continue
        plate = PLATE.match(name)
        if plate:
            node, bit = plate.groups()
            if not band >> int(bit) & 1:
                continue
            value = snapshot[f"v(xband.{node}x{open_bit})"]
        lines.append(f"{name}={value:.7g}")
    if len(lines) < 50:
        raise BenchError(f"snapshot holds {len(lines)} nodes to start from")
    return ".ic " + "\n+ ".join(lines)


# TUNING TABLE
# Band 16 is read settled at 0.5, 0.85 and 1.2 V, and its run at 0.85 V is
# the snapshot. The runs at 0.5 and 1.2 V carry the whole divider chain and
# give its delay. Every band then runs once, stepped through the levels, from
# the snapshot and is read from edges 2 to 4. The ratio of settled to quick
# reading of band 16 at each level scales every band at that level. At tt the
# scale is -0.74 % at 0.5 V, where the V-to-I moves furthest from the snapshot,
# and bands 0, 20 and 31 then lie within 0.03 % of their settled readings.
# With the shorter band runs, the converters left off and the settled runs at
# 30 ps, the model bench takes about a third less CPU at tt and a fifth to a
# quarter less at ss and ff than with full-length runs at 20 ps.
REFERENCE_BAND = 16
REFERENCE_OPEN_BIT = 4
CALIBRATION_VOLTS = (0.5, 0.85, 1.2)

# Every level of a band run solves its own operating point from the
# snapshot, where plain Newton runs out its iterations before gmin stepping
# converges, so noopiter goes to gmin stepping at once. KLU halves the device
# load time. Together they cut a band run by about 40 % and move its
# readings by less than 1e-4. The snapshot run takes the same options. The
# settled runs with the divider chain keep the default solver, because KLU
# there gains a twentieth and moves the divider delay by 10 ps.
TABLE_OPTIONS = ".options klu noopiter"

# The snapshot and the settled runs step at 30 ps like the band runs. At tt
# the snapshot's last instant then falls at another phase and the quick
# reads move by about 0.13 %, which the calibration takes up, and the
# calibrated table moved by under 0.02 % against steps of 20 ps.
SETTLED_STEP_S = 30e-12

# The first level of a band lasts FIRST_PERIODS periods of FIRST_LOW
# 1.03^band times band 16 at 0.85 V, or of first_hz where the caller knows a
# lower bound. The true ratio is 0.556 to 0.658 over tt, ss and ff, and edge
# 4 comes within 4 periods, so the run still reaches it at a ratio of 0.46.
# Band runs and the snapshot leave off the converters on the first cell's
# outputs, and the standard cells, which none of their parts use.
FIRST_LOW = 0.52
FIRST_PERIODS = QUICK_EDGES[1] + 0.5


def band_run(corner, folder, band, volts, start, centre_hz=None, name="tuning", first_hz=None):
    """centre_hz, the reference band at 0.85 V, bounds the first level from below."""
    points = []
    for k, v in enumerate(volts):
        point = Point(int(band), float(v), *QUICK_EDGES, QUICK_STEP_S)
        if k == 0:
            if first_hz:
                low = first_hz
            else:
                low = FIRST_LOW * 1.03 ** band * centre_hz if centre_hz else 0.6 * guess_hz(band, v)
            point.stop_s = FIRST_PERIODS / low
        else:
            point.after = k - 1
        points.append(point)
    return np.array(run_sweep(corner, folder, f"{name}_b{band}", points, start=start, options=TABLE_OPTIONS,
                              converters=False))


def tuning_runs(corner, folder, bands, volts, workers=WORKERS, snapshot=None):
    if snapshot is None:
        name = "snapshot_b16"
        run_sweep(corner, folder, name, settled_points(REFERENCE_BAND, 0.85, snapshot=f"{name}.raw"))
        snapshot = read_snapshot(Path(folder) / f"{name}.raw")
    with ThreadPoolExecutor(workers) as pool:
        rows = pool.map(lambda band: band_run(corner, folder, band, volts,
                                              snapshot_start(snapshot, band, REFERENCE_OPEN_BIT, converters=False)),
                        bands)
        return dict(zip(bands, rows))


def tuning_table(corner, folder, bands=range(32), volts=TUNING_VOLTS, workers=WORKERS):
    volts, table, _ = calibrated_tuning(corner, folder, bands, volts, workers)
    return volts, table


def calibrated_tuning(corner, folder, bands=range(32), volts=TUNING_VOLTS, workers=WORKERS):
    volts, table, calibration, _ = characterised_tuning(corner, folder, bands, volts, workers, delay=False)
    return volts, table, calibration


def characterised_tuning(corner, folder, bands=range(32), volts=TUNING_VOLTS, workers=WORKERS, delay=True):
    """Calibrated table and the divider timing."""
    wanted, volts = sorted(bands), np.array(volts, dtype=float)
    bands = sorted(set(wanted) | {REFERENCE_BAND})
    if not all(np.any(np.isclose(volts, v)) for v in CALIBRATION_VOLTS):
        raise BenchError(f"the table must hold the levels {CALIBRATION_VOLTS} V")
    others = [v for v in CALIBRATION_VOLTS if v != 0.85]
    with ThreadPoolExecutor(workers) as pool:
        name = f"snapshot_b{REFERENCE_BAND}"
        reference = pool.submit(run_sweep, corner, folder, name,
                                settled_points(REFERENCE_BAND, 0.85, snapshot=f"{name}.raw", step_s=SETTLED_STEP_S),
                                options=TABLE_OPTIONS, converters=False)
        waves = [f"settled_b16_{k}_wave.txt" for k in range(len(others))]
        points = sum((settled_points(REFERENCE_BAND, v, offset=2 * k, wave=wave, step_s=SETTLED_STEP_S)
                      for k, (v, wave) in enumerate(zip(others, waves))), [])
        ends = pool.submit(run_sweep, corner, folder, "settled_b16", points, chain=True)
        settled_centre = reference.result()[1]
        snapshot = read_snapshot(Path(folder) / f"{name}.raw")
        rows = {band: pool.submit(band_run, corner, folder, band, volts,
                                  snapshot_start(snapshot, band, REFERENCE_OPEN_BIT, converters=False), settled_centre)
                for band in bands}
        found = ends.result()
        quick = {band: row.result() for band, row in rows.items()}
    timing = None
    if delay:
        candidates = []
        for wave in waves:
            time, (ring, div) = read_columns(Path(folder) / wave, 2)
            candidates.append(delay_candidates(time, ring, div, corner["vdd"], wave, after_s=time[0]))
        timing = pick_delay(*candidates)

    settled = dict(zip(others, found[1::2]))
    settled[0.85] = settled_centre
    levels = np.array(CALIBRATION_VOLTS)
    read = np.array([quick[REFERENCE_BAND][int(np.argmin(abs(volts - v)))] for v in levels])
    ratio = np.array([settled[v] for v in levels]) / read
    scale = np.interp(volts, levels, ratio)
    table = {band: quick[band] * scale for band in wanted}
    for band, hertz in table.items():
        if np.any(np.diff(hertz) <= 0):
            raise BenchError(f"band {band}: frequency does not rise with vctrl: {hertz}")
    calibration = {"points": [(REFERENCE_BAND, float(v)) for v in levels], "settled_hz": [settled[v] for v in levels],
                   "quick_hz": list(map(float, read)), "correction_pct": [float(100 * (r - 1)) for r in ratio]}
    return volts, table, calibration, timing


# LOCAL SLOPES
# Each band that holds a judged point runs once more from the snapshot,
# stepped through its levels at span volts either side of every judged
# level, and each reading is scaled as the table's readings are. The slope
# over the pair is the local KVCO at the judged level. A level that the
# table holds takes the table's reading, which a run from the same snapshot
# repeats to within 4e-5. The first level's run lasts as if it were
# FIRST_MARGIN below the table's quick reading there, the end segments
# carried on straight beyond the table.
def calibration_scale(params, volts):
    notes = params.notes
    try:
        levels = np.array([v for _, v in notes["tuning_calibration_points"]], dtype=float)
        ratio = 1 + np.array(notes["tuning_correction_pct"], dtype=float) / 100
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the loop parameters carry no tuning calibration ({error})") from None
    if levels.shape != ratio.shape or len(levels) < 2 or not np.all(np.isfinite(ratio)) or np.any(np.diff(levels) <= 0):
        raise BenchError(f"tuning calibration {levels} {ratio} is not usable")
    return np.interp(volts, levels, ratio)


def local_levels(levels, span):
    return sorted({round(v + sign * span, 4) for v in levels for sign in (-1, 1)})


FIRST_MARGIN = 0.95


def table_quick_hz(params, band, vctrl):
    """The table's reading of a band at vctrl before calibration, straight past either end."""
    volts, hertz = np.asarray(params.volts, dtype=float), np.asarray(params.tuning_hz[band], dtype=float)
    k = int(np.clip(np.searchsorted(volts, vctrl) - 1, 0, len(volts) - 2))
    slope = (hertz[k + 1] - hertz[k]) / (volts[k + 1] - volts[k])
    return float((hertz[k] + slope * (vctrl - volts[k])) / calibration_scale(params, np.array([vctrl]))[0])


def local_slopes(corner, folder, params, keys, span=0.025, workers=WORKERS, name="local"):
    """{(band, vctrl): Hz/V} for every key, each from a pair of reads span volts either side."""
    if not keys:
        return {}, []
    snapshot = read_snapshot(Path(folder) / f"snapshot_b{REFERENCE_BAND}.raw")
    centre = params.notes.get("tuning_settled_hz", [None, None, None])[1]
    bands = {}
    for band, vctrl in keys:
        bands.setdefault(int(band), set()).add(float(vctrl))

    def one(band):
        volts = np.array(local_levels(bands[band], span))
        hertz = np.full(len(volts), np.nan)
        row = params.tuning_hz.get(band)
        if row is not None:
            for k, v in enumerate(volts):
                held = np.nonzero(np.isclose(params.volts, v, rtol=0, atol=1e-6))[0]
                if len(held):
                    hertz[k] = row[held[0]]
        missing = np.isnan(hertz)
        if np.any(missing):
            levels = volts[missing]
            start = snapshot_start(snapshot, band, REFERENCE_OPEN_BIT, converters=False)
            first = FIRST_MARGIN * table_quick_hz(params, band, levels[0]) if row is not None else None
            found = band_run(corner, folder, band, levels, start, centre_hz=centre, name=name, first_hz=first)
            hertz[missing] = found * calibration_scale(params, levels)
        return band, volts, hertz

    slopes, reads = {}, []
    with ThreadPoolExecutor(workers) as pool:
        for band, volts, hertz in pool.map(one, sorted(bands)):
            for vctrl in sorted(bands[band]):
                below = int(np.argmin(abs(volts - round(vctrl - span, 4))))
                above = int(np.argmin(abs(volts - round(vctrl + span, 4))))
                slope = (hertz[above] - hertz[below]) / (volts[above] - volts[below])
                if not (np.isfinite(slope) and slope > 0):
                    raise BenchError(f"band {band}: no rising local slope at {vctrl:.3f} V ({hertz[below]:.6g}, "
                                     f"{hertz[above]:.6g} Hz)")
                slopes[(band, vctrl)] = float(slope)
                reads.append({"band": band, "vctrl": vctrl, "volts": [float(volts[below]), float(volts[above])],
                              "hz": [float(hertz[below]), float(hertz[above])], "kvco_hz_per_v": float(slope)})
    return slopes, reads


# PUMP
# Each copy has its own bias_beta, phase detector and pump, and its output is
# held at one control voltage. div lags ref by 3 and 1 ns or leads by 1 and
# 3 ns, so the slope of the mean current gives each source with its switching
# charge, and the mean at 1 ns of lag gives the bleed as the loop sees it.
# The switching kicks the PMOS mirror gate (about 6 pF on a 10 uA diode), and
# the up current falls by a tenth over the first 100 ns with a time constant
# near 30 ns. Each mean is therefore read over three windows of two cycles and
# taken to its limit by Aitken's extrapolation, which at tt lands within
# 0.1 % of a read at 130 to 150 ns. A 50 ps step reads 0.2 % high.
OFFSETS_NS = {"lag3": 3, "lag1": 1, "lead1": -1, "lead3": -3}
PUMP_WINDOWS = ((20e-9, 40e-9), (40e-9, 60e-9), (60e-9, 80e-9))
PUMP_STOP_S = 80e-9
PUMP_STEP_S = 50e-12
PUMP_OPTIONS = ".options klu"  # a fifth less time, the same currents to 1e-6
REF_PERIOD = 1 / REF_HZ
FIRST_REF = 10e-9


@dataclass
class PumpFigures:
    volts: np.ndarray
    i_up_a: np.ndarray
    i_dn_a: np.ndarray
    i_bleed_a: np.ndarray
    reset_s: float
    preset_v: float


def pulse_source(name, node, first_edge):
    return (f"v{name} {node}s 0 pulse(0 {{vdd}} {first_edge:.4e} 50p 50p {REF_PERIOD / 2 - 50e-12:.4e} {REF_PERIOD:.4e})\n"
            f"x{name}buffer {node}s 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_4")


def bias_lines(tag):
    return f"""xbias{tag} vdd 0 en ib_vco{tag} ib_cp{tag} ib_cml{tag} bias_beta
xvcoload{tag} ib_vco{tag} ib_vco{tag} 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcmlload{tag} ib_cml{tag} ib_cml{tag} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"""


def pump_deck(corner):
    lines = [pulse_source(f"div{key}", f"div{key}", FIRST_REF + lag * 1e-9) for key, lag in OFFSETS_NS.items()]
    for key in OFFSETS_NS:
        tag = f"_{key}"
        lines += [bias_lines(tag),
                  f"xpfd{tag} vdd 0 ref div{key} preset up{tag} upb{tag} dn{tag} dnb{tag} pfd",
                  f"xcp{tag} vdd 0 ib_cp{tag} up{tag} upb{tag} dn{tag} dnb{tag} out{tag} cp",
                  f"vout{tag} out{tag} 0 {PUMP_VOLTS[0]}"]
    lines += [bias_lines("_hold"),
              "xpfd_hold vdd 0 ref divlag1 presethold up_hold upb_hold dn_hold dnb_hold pfd",
              "xcp_hold vdd 0 ib_cp_hold up_hold upb_hold dn_hold dnb_hold cpout_hold cp",
              "xfilter_hold vdd 0 cpout_hold vctrl_hold presethold loop_filter"]
    last = f"from={PUMP_WINDOWS[-1][0]:.3e} to={PUMP_WINDOWS[-1][1]:.3e}"
    steps = []
    for k, volts in enumerate(PUMP_VOLTS):
        steps += [f"alter vout_{key} dc = {volts}" for key in OFFSETS_NS]
        steps.append(f"tran {PUMP_STEP_S:.3e} {PUMP_STOP_S:.3e} 0 {PUMP_STEP_S:.3e}")
        for key in OFFSETS_NS:
            for w, (start, stop) in enumerate(PUMP_WINDOWS):
                name = f"i_{key}_{k}_{w}"
                steps += [f"meas tran {name} avg i(vout_{key}) from={start:.3e} to={stop:.3e}", f'echo "{name} = $&{name}"']
        if volts == 0.85:
            steps += ["meas tran dnrise when v(dn_lag1)=half rise=7",
                      "meas tran dnfall when v(dn_lag1)=half fall=7",
                      "let reset = dnfall - dnrise",
                      'echo "reset_s = $&reset"',
                      f"meas tran presetv avg v(vctrl_hold) {last}",
                      'echo "preset_v = $&presetv"']
        steps.append("destroy all")
    return f"""pump currents fed by bias_beta
{header(corner)}
{PUMP_OPTIONS}
vsupply vdd 0 {{vdd}}
ven ens 0 {{vdd}}
xenbuffer ens 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
{pulse_source("ref", "ref", FIRST_REF)}
vpreset presets 0 pwl(0 {{vdd}} 5n {{vdd}} 5.05n 0)
xpresetbuffer presets 0 0 vdd vdd preset sky130_fd_sc_hd__buf_4
vpresethold presetholds 0 {{vdd}}
xpresetholdbuffer presetholds 0 0 vdd vdd presethold sky130_fd_sc_hd__buf_2
{chr(10).join(lines)}
.save i(vout_lag3) i(vout_lag1) i(vout_lead1) i(vout_lead3) v(dn_lag1) v(vctrl_hold)
.control
set num_threads=1
let half = {corner['vdd']}/2
set half = "$&half"
{chr(10).join(steps).replace("=half", "=$half")}
echo "pump_done = 1"
quit
.endc
.end
"""


def settled_mean(values, name):
    """Limit of three window means that approach it geometrically."""
    first, second, third = values
    step, next_step = second - first, third - second
    if abs(next_step) <= 1e-3 * max(abs(third), 1e-7):
        return third
    ratio = next_step / step if step else float("inf")
    if not 0.1 <= ratio <= 0.8:
        raise BenchError(f"pump {name}: window means {values} do not settle geometrically")
    return third - next_step ** 2 / (next_step - step)


def pump_figures(output):
    windows = range(len(PUMP_WINDOWS))
    names = [f"i_{key}_{k}_{w}" for k in range(len(PUMP_VOLTS)) for key in OFFSETS_NS for w in windows]
    found = figures(output, names + ["reset_s", "preset_v", "pump_done"])
    reset = found["reset_s"]
    if not 0 < reset < 5e-9:
        raise BenchError(f"pump: reset pulse of {reset * 1e9:.3f} ns")
    scale = REF_PERIOD / 2e-9
    up, dn, bleed = [], [], []
    for k in range(len(PUMP_VOLTS)):
        mean = {key: settled_mean([found[f"i_{key}_{k}_{w}"] for w in windows], f"{key} at {PUMP_VOLTS[k]} V")
                for key in OFFSETS_NS}
        i_up = scale * (mean["lag3"] - mean["lag1"])
        i_dn = scale * (mean["lead1"] - mean["lead3"])
        # mean at 1 ns lag = (i_up (1 ns + reset) - i_dn reset) / T - bleed
        i_bleed = (i_up * (1e-9 + reset) - i_dn * reset) / REF_PERIOD - mean["lag1"]
        up.append(i_up)
        dn.append(i_dn)
        bleed.append(i_bleed)
    up, dn, bleed = (np.array(x) for x in (up, dn, bleed))
    if np.any(up <= 0) or np.any(dn <= 0):
        raise BenchError(f"pump: up {up} and down {dn} must both be positive")
    return PumpFigures(np.array(PUMP_VOLTS), up, dn, bleed, reset, found["preset_v"])


def pump_currents(corner, folder):
    return pump_figures(run_deck(folder, "pump", pump_deck(corner)))


# FILTER
# The filter is driven by a 1 A .ac source and loaded by the V-to-I of a
# running oscillator. Capacitor currents sum to the source current, which is
# linear in C1, C2 and C3, and each resistor then follows from its branch.
# A second copy with preset asserted gives the preset source resistance.
@dataclass
class FilterValues:
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    r_preset: float = float("nan")
    fit_error_pct: float = float("nan")
    fit_error_deg: float = float("nan")


FIT_BAND_HZ = (1e4, 3e7)
FIT_LIMIT_PCT = 1.5
FIT_LIMIT_DEG = 1.5


def filter_deck(corner, wave):
    nodes = ["cpout", "xfilter.nc1", "vctrl_f", "cpout_p"]
    parts = " ".join(f"real(v({n})) imag(v({n}))" for n in nodes)
    return f"""loop filter impedance, loaded by the V-to-I
{header(corner)}
{OSCILLATOR_INCLUDE}
vsupply vdd 0 {{vdd}}
ven ens 0 {{vdd}}
xenbuffer ens 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
{oscillator_lines(16, "_f", chain=False)}
iac 0 cpout dc 0 ac 1
rbias cpout vbias 10G
vbias vbias 0 0.85
xfilter vdd 0 cpout vctrl_f 0 loop_filter
iacp 0 cpout_p dc 0 ac 1
vpresethold presetholds 0 {{vdd}}
xpresetbuffer presetholds 0 0 vdd vdd presethold sky130_fd_sc_hd__buf_2
xfilterp vdd 0 cpout_p vctrl_p presethold loop_filter
.control
set num_threads=1
ac dec 20 1k 1g
wrdata {wave} {parts}
echo "filter_done = 1"
quit
.endc
.end
"""


def filter_impedance_of(values, freq_hz):
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    zero = values.r1 + 1 / (s * values.c1)
    third = values.r3 + 1 / (s * values.c3)
    z = 1 / (s * values.c2 + 1 / zero + 1 / third)
    return z / (1 + s * values.r3 * values.c3)


def fit_filter(freq, vc, vn, vv, vp):
    band = (freq >= FIT_BAND_HZ[0]) & (freq <= FIT_BAND_HZ[1])
    w = 2 * np.pi * freq[band]
    c, n, v = vc[band], vn[band], vv[band]

    # 1 = jw (C2 vc + C1 vn + C3 vv), every row scaled to unit weight
    rows = np.stack([1j * w * n, 1j * w * c, 1j * w * v], axis=1)
    matrix = np.concatenate([rows.real, rows.imag])
    target = np.concatenate([np.ones(len(w)), np.zeros(len(w))])
    (c1, c2, c3), *_ = np.linalg.lstsq(matrix, target, rcond=None)

    def series(drop, branch):
        x = 1j * w * branch
        return float(np.real(np.vdot(x, drop) / np.vdot(x, x)))

    r1 = series(c - n, c1 * n)
    r3 = series(c - v, c3 * v)
    low = np.argmin(freq)
    fitted = FilterValues(r1, c1, c2, r3, c3, r_preset=float(np.abs(vp[low])))
    if min(r1, c1, c2, r3, c3) <= 0:
        raise BenchError(f"filter fit is not physical: {fitted}")
    model = filter_impedance_of(fitted, freq[band])
    fitted.fit_error_pct = float(100 * np.max(np.abs(np.abs(model) / np.abs(v) - 1)))
    fitted.fit_error_deg = float(np.max(np.abs(np.angle(model / v, deg=True))))
    if fitted.fit_error_pct > FIT_LIMIT_PCT or fitted.fit_error_deg > FIT_LIMIT_DEG:
        raise BenchError(f"filter fit misses the .ac run by {fitted.fit_error_pct:.2f} % and "
                         f"{fitted.fit_error_deg:.2f} deg")
    return fitted


def filter_values(corner, folder):
    wave = "filter_ac.txt"
    figures(run_deck(folder, "filter", filter_deck(corner, wave)), ["filter_done"])
    freq, parts = read_columns(Path(folder) / wave, 8)
    vc, vn, vv, vp = (parts[2 * k] + 1j * parts[2 * k + 1] for k in range(4))
    return fit_filter(freq, vc, vn, vv, vp)


# DIVIDER DELAY
# The chain runs at ratio 8 at a low and a high band. The delay is taken from
# the oscillator crossing, rising or falling, whose distance to the div edge
# is the same at both frequencies.
DELAY_POINTS = ((12, 0.85), (28, 0.85))


DELAY_STOP_S = 45e-9
DELAY_KEEP_PERIODS = 26


def delay_deck(corner):
    steps = []
    for band, vctrl in DELAY_POINTS:
        steps += [f"alter vb{bit} dc = {corner['vdd'] if band >> bit & 1 else 0}" for bit in range(5)]
        steps += [f"alter vctrl dc = {vctrl:.4f}",
                  f"tran {QUICK_STEP_S:.3e} {DELAY_STOP_S:.4e} 0 {QUICK_STEP_S:.3e}",
                  f"wrdata delay_b{band}.txt v(p1)-v(n1) v(div)",
                  "destroy all"]
    band, vctrl = DELAY_POINTS[0]
    return f"""divider delay from the ring to div
{header(corner)}
{OSCILLATOR_INCLUDE}
vsupply vdd 0 {{vdd}}
ven ens 0 {{vdd}}
ren ens en 1k
{oscillator_lines(band, chain=True)}
{control_source(vctrl)}
{start_condition()}
.save v(p1) v(n1) v(div)
.control
set num_threads=1
{chr(10).join(steps)}
echo "delay_done = 1"
quit
.endc
.end
"""


def delay_candidates(time, ring, div, vdd, name, after_s=12e-9):
    rising, falling = crossings(time, ring), crossings(time, ring, rising=False)
    div_edges = crossings(time, div, vdd / 2)
    div_edges = div_edges[(div_edges > after_s) & (div_edges > rising[min(3, len(rising) - 1)])
                          & (div_edges > falling[min(3, len(falling) - 1)])] if len(rising) and len(falling) else []
    if len(div_edges) < 2:
        raise BenchError(f"{name}: {len(div_edges)} div edges with three oscillator edges ahead of them")
    counts = [int(np.sum((rising > a) & (rising <= b))) for a, b in zip(div_edges, div_edges[1:])]

    # A fast band can still finish a start-up period after the first oscillator edges
    while len(counts) > 1 and counts[0] != 8:
        counts, div_edges = counts[1:], div_edges[1:]
    if any(count != 8 for count in counts):
        raise BenchError(f"{name}: div periods of {counts} oscillator periods at ratio 8")
    candidates = {}
    for polarity, edges in (("rise", rising), ("fall", falling)):
        for back in range(1, 4):
            candidates[(polarity, back)] = float(np.mean([edge - edges[edges < edge][-back] for edge in div_edges]))
    return candidates


def divider_runs(corner, folder):
    figures(run_deck(folder, "delay", delay_deck(corner)), ["delay_done"])
    found = []
    for band, _ in DELAY_POINTS:
        time, (ring, div) = read_columns(Path(folder) / f"delay_b{band}.txt", 2)
        found.append(delay_candidates(time, ring, div, corner["vdd"], f"delay band {band}"))
    return found


# The delay is the one fixed time that both bands agree on. Counting back further
# edges can make two candidates agree by chance at a whole number of periods, so
# the shortest delay that agrees within the tolerance is taken.
DELAY_AGREEMENT = 0.1


def pick_delay(low, high):
    pairs = [(0.5 * (low[key_low] + high[key_high]), abs(low[key_low] - high[key_high]), key_low)
             for key_low in low for key_high in high if key_low[0] == key_high[0]]
    agreed = [pair for pair in pairs if pair[1] <= DELAY_AGREEMENT * pair[0]]
    if not agreed:
        spread = min(pair[1] for pair in pairs)
        raise BenchError(f"divider delay differs by {spread * 1e12:.0f} ps between a low and a high band")
    delay, spread, key_low = min(agreed)
    return delay, (0.0 if key_low[0] == "rise" else 0.5), spread


def divider_timing(corner, folder):
    return pick_delay(*divider_runs(corner, folder))


def divider_delay(corner, folder):
    delay, phase, _ = divider_timing(corner, folder)
    return delay


# LOOP PARAMETERS
@dataclass
class LoopParams:
    corner: str
    fref_hz: float
    volts: np.ndarray
    tuning_hz: dict
    pump: PumpFigures
    filt: FilterValues
    div_delay_s: float
    div_phase: float = 0.0  # oscillator phase, in cycles, of the crossing that div_delay_s counts from
    notes: dict = field(default_factory=dict)

    def to_json(self, path, **extra):
        data = {
            "corner": self.corner,
            "fref_hz": self.fref_hz,
            "volts": list(map(float, self.volts)),
            "tuning_hz": {str(band): list(map(float, hz)) for band, hz in sorted(self.tuning_hz.items())},
            "pump": {key: (list(map(float, value)) if isinstance(value, np.ndarray) else float(value))
                     for key, value in asdict(self.pump).items()},
            "filt": {key: float(value) for key, value in asdict(self.filt).items()},
            "div_delay_s": float(self.div_delay_s),
            "div_phase": float(self.div_phase),
            "notes": self.notes,
        }
        data.update(extra)
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
            volts = np.array(data["volts"], dtype=float)
            tuning = {int(band): np.array(hz, dtype=float) for band, hz in data["tuning_hz"].items()}
            pump = PumpFigures(**{key: (np.array(value, dtype=float) if isinstance(value, list) else float(value))
                                  for key, value in data["pump"].items()})
            filt = FilterValues(**{key: float(value) for key, value in data["filt"].items()})
            params = cls(str(data["corner"]), float(data["fref_hz"]), volts, tuning, pump, filt,
                         float(data["div_delay_s"]), float(data.get("div_phase", 0.0)), dict(data.get("notes", {})))
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise BenchError(f"{path}: not a loop parameter file ({error})") from None
        params.check()
        return params

    def check(self):
        if len(self.volts) < 2 or np.any(np.diff(self.volts) <= 0):
            raise BenchError(f"control levels {self.volts} do not rise")
        if sorted(self.tuning_hz) != list(range(32)):
            raise BenchError(f"tuning table holds bands {sorted(self.tuning_hz)}, not 0 to 31")
        for band, hz in self.tuning_hz.items():
            if hz.shape != self.volts.shape or not np.all(np.isfinite(hz)) or np.any(np.diff(hz) <= 0):
                raise BenchError(f"band {band}: tuning row {hz} does not rise over {self.volts}")
        pump = self.pump
        for name in ("i_up_a", "i_dn_a", "i_bleed_a"):
            value = getattr(pump, name)
            if value.shape != pump.volts.shape or not np.all(np.isfinite(value)):
                raise BenchError(f"pump {name} {value} does not match {pump.volts}")
        if np.any(pump.i_up_a <= 0) or np.any(pump.i_dn_a <= 0) or not 0 < pump.reset_s < 5e-9:
            raise BenchError(f"pump figures are not physical: {pump}")
        filt = self.filt
        if not all(np.isfinite(x) and x > 0 for x in (filt.r1, filt.c1, filt.c2, filt.r3, filt.c3)):
            raise BenchError(f"filter values are not physical: {filt}")
        if not (0 < self.div_delay_s < 5e-9 and self.fref_hz > 0):
            raise BenchError(f"divider delay {self.div_delay_s} or reference {self.fref_hz} is not physical")

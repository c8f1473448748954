#!/usr/bin/env python3
import argparse
import cmath
import csv
import math
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from tables import MODELS

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
CELL = ROOT / "circuits" / "cml_div23.sp"
LIMITS = ROOT / "signoff" / "cml_div23.limits.toml"

# DESIGN POINT
# Targets of the tt printout. The corner table uses only n, v_in, coupling and the input range, and measures the rest.
# f_osc is well above the 0.49 GHz that centres 0.75 to 1.3 GHz on paper, because with that much
# node capacitance the cell stopped at 1.34 GHz at ss in the divider bench. The tails run at a low
# gm/ID so that the clock cannot pump their mean current far above the replica's.
DESIGN = {
    "n": 2,                  # latches in the ring
    "i_ss2": 307e-6,         # regenerative pair tail, A
    "alpha": 0.61,           # I_SS1 / I_SS2
    "swing": 0.423,          # I_tail * R at tt, V
    "f_osc": 0.7e9,          # self-oscillation target, Hz
    "f_in_low": 0.75e9,      # required input range, Hz
    "f_in_high": 1.3e9,
    "v_in": 0.15,            # each side of the 300 mV differential peak, V
    "coupling": 0.95,        # share of the clock reaching the tail gates
    "w_data": 8.0,           # data pair, um
    "w_regen": 24.0,         # regenerative pair, um
    "gm_id_tail": 5.6,       # clocked tails, 1/V
    "length": 0.15,
    "load_um": 8.0,          # gate width of the next stage on each output, um
    "wire_f": 30e-15,         # extracted wiring on a latch node
    "vdd": 1.8,
}

# Estimated drain junction and gate-drain overlap per um of nfet_01v8 width, single-finger drain.
JUNCTION_F_PER_UM = 0.6e-15
OVERLAP_F_PER_UM = 0.3e-15
MIM_F_PER_UM2 = 2.0e-15

CORNER_SUPPLY = {"tt": 1.8, "ss": 1.71, "ff": 1.89}
LOAD_RESISTOR = (1.41, 2.5)

MOS_FIELDS = ["device", "l_um", "vgs", "vds", "id_per_w", "gm_id", "gm_gds", "ft_ghz", "cgg_per_w", "vth"]
RESISTOR_FIELDS = ["corner", "w_um", "l_um", "ohms"]


class TableError(ValueError):
    pass


# TABLES
def finite_number(text, what, error):
    try:
        value = float(text)
    except ValueError:
        raise error(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise error(f"{what} is not finite")
    return value


def read_csv(path, fields):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing, run tools/tables.py first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != fields:
            raise TableError(f"{path}: columns {reader.fieldnames}, expected {fields}")
        rows = []
        for number, row in enumerate(reader, start=2):
            parsed = {}
            for field in fields:
                text = row.get(field)
                if text is None or text == "":
                    raise TableError(f"{path}:{number}: {field} is empty")
                if field in ("device", "corner"):
                    parsed[field] = text
                    continue
                parsed[field] = finite_number(text, f"{path}:{number}: {field}", TableError)
            rows.append(parsed)
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def curve(rows, device, length, vds):
    points = [row for row in rows
              if row["device"] == device and abs(row["l_um"] - length) < 1e-9 and abs(row["vds"] - vds) < 1e-9]
    points.sort(key=lambda row: row["id_per_w"])
    if len(points) < 2:
        raise TableError(f"no {device} curve at l = {length} um, vds = {vds} V")
    return points


def density_at(points, column, value):
    """Current per um width at which a falling column (gm/ID) reaches a value."""
    for first, second in zip(points, points[1:]):
        if (first[column] - value) * (second[column] - value) <= 0 and first[column] != second[column]:
            share = (value - first[column]) / (second[column] - first[column])
            return math.exp(math.log(first["id_per_w"]) + share * (math.log(second["id_per_w"]) - math.log(first["id_per_w"])))
    raise TableError(f"{column} = {value} not reached in the table")


def at_density(points, density, column):
    """Interpolate a column at a drain current per um width, on a log scale of current."""
    if density <= 0:
        raise ValueError("current density must be positive")
    low, high = points[0], points[-1]
    if not low["id_per_w"] <= density <= high["id_per_w"]:
        raise TableError(f"current density {density:.3g} A/um outside the table")
    for first, second in zip(points, points[1:]):
        if first["id_per_w"] <= density <= second["id_per_w"]:
            span = math.log(second["id_per_w"]) - math.log(first["id_per_w"])
            share = 0.0 if span == 0 else (math.log(density) - math.log(first["id_per_w"])) / span
            return first[column] + share * (second[column] - first[column])
    raise TableError("table is not monotonic in current")


# PAPER EQUATIONS
# M. Zhu and D. Zhao, "Geometric Analysis and Systematic Design of Millimeter-Wave Low-Power Frequency
# Dividers in 65-nm CMOS", IEEE Access, vol. 8, 2020. Equations of section II, design flow of section III.
def self_oscillation(alpha, r, c, n=2):
    """Angular self-oscillation frequency, eq. 7."""
    angle = math.pi / n
    return math.sin(angle) / (math.cos(angle) + 1.0 / alpha) / (r * c)


def loop_gain(gm_data, gm_regen, r, n=2):
    """Left side of eq. 14 times R; oscillation needs at least 1."""
    return (gm_data * math.cos(math.pi / n) + gm_regen) * r


def v_omin_square_law(current, k_prime, w_over_l):
    """Eq. 15 as printed."""
    return 0.5 * math.sqrt(2.0 * current / (k_prime * w_over_l))


def v_omin(gm_over_id):
    """Eq. 15 in gm/ID form, since 2 ID/gm is the square-law overdrive."""
    return 1.0 / gm_over_id


def locking_phases(i_na, i_da, i_inj, real_min, n=2, points=7200):
    """Extreme phases of I_T on the input-locked circle that keep real(I_T) >= real_min (eqs. 2, 17)."""
    oscillation = complex(i_na + i_da * math.cos(math.pi / n), i_da * math.sin(math.pi / n))
    phases = []
    for step in range(points):
        theta = 2.0 * math.pi * step / points
        total = oscillation + i_inj * complex(math.cos(theta), math.sin(theta))
        if total.real >= real_min:
            phases.append(math.atan2(total.imag, total.real))
    if not phases:
        return None
    return min(phases), max(phases)


def locking_range(phi_min, phi_max, r, c):
    """Eq. 18, angular output frequencies at both ends."""
    return math.tan(phi_min) / (r * c), math.tan(phi_max) / (r * c)


# SIZING
def input_range(phases, r, c, n=2):
    """Input frequencies of the locking range between these phases, or zeros where the method found none."""
    if phases is None:
        return (0.0, 0.0)
    low, high = locking_range(phases[0], phases[1], r, c)
    return (max(0.0, low) * n / (2 * math.pi), high * n / (2 * math.pi))


def node_capacitance(design, cgg_per_w):
    w_data, w_regen = design["w_data"], design["w_regen"]
    junction = (w_data + w_regen) * JUNCTION_F_PER_UM
    overlap = (w_data + 4 * w_regen) * OVERLAP_F_PER_UM
    gates = (w_regen + design["load_um"]) * cgg_per_w
    return junction + overlap + gates + design["wire_f"]


def size(design, mos, resistors, corner="tt"):
    n = design["n"]
    i_ss2 = design["i_ss2"]
    alpha = design["alpha"]
    i_ss1 = alpha * i_ss2
    # R follows from the replica swing, so eq. 7 is solved for the node capacitance instead.
    r = design["swing"] / (i_ss1 + i_ss2)
    omega = 2 * math.pi * design["f_osc"]
    c_total = self_oscillation(alpha, r, 1.0, n) / omega

    length = design["length"]
    data = curve(mos, "nfet_01v8", length, 0.5)
    gm_id_data = at_density(data, i_ss1 / design["w_data"], "gm_id")
    gm_id_regen = at_density(data, i_ss2 / 2 / design["w_regen"], "gm_id")
    cgg = at_density(data, i_ss1 / design["w_data"], "cgg_per_w")
    c_parasitic = node_capacitance(design, cgg)
    c_explicit = c_total - c_parasitic

    gm_data = at_density(data, i_ss1 / 2 / design["w_data"], "gm_id") * i_ss1 / 2
    gm_regen = gm_id_regen * i_ss2 / 2
    gain = loop_gain(gm_data, gm_regen, r, n)

    # Both tails sit at one current density, so their widths follow alpha.
    gm_id_tail = design["gm_id_tail"]
    tail_density = density_at(data, "gm_id", gm_id_tail)
    w_tail_regen = i_ss2 / tail_density
    w_tail_data = i_ss1 / tail_density

    # Fundamentals of fully switched pairs, injected part from the tail modulation (eq. 1).
    i_na = 2 / math.pi * i_ss2
    i_da = 2 / math.pi * i_ss1
    modulation = min(1.0, gm_id_tail * design["v_in"] * design["coupling"])
    i_osc = abs(complex(i_na, i_da))
    i_inj = modulation / 2 * i_osc
    swing_min = v_omin(gm_id_data)
    phases = locking_phases(i_na, i_da, i_inj, swing_min / r, n)
    lock = input_range(phases, r, c_total, n)

    return {
        "corner": corner, "i_ss1": i_ss1, "i_ss2": i_ss2, "alpha": alpha, "r": r,
        "c_total": c_total, "c_parasitic": c_parasitic, "c_explicit": c_explicit,
        "mim_side_um": math.sqrt(max(c_explicit, 0.0) / MIM_F_PER_UM2),
        "w_data": design["w_data"], "w_regen": design["w_regen"],
        "w_tail_data": w_tail_data, "w_tail_regen": w_tail_regen,
        "swing": design["swing"], "v_omin": swing_min, "f_osc": omega / (2 * math.pi),
        "loop_gain": gain, "modulation": modulation, "phases": phases,
        "f_in_low": lock[0], "f_in_high": lock[1],
        "covers": lock[0] <= design["f_in_low"] and lock[1] >= design["f_in_high"],
    }


def headroom(design, corner, mos, load_ohms):
    """Replica swing at a corner against 2 V_Omin and the data pair threshold."""
    # The table's threshold is at zero body bias. The data pair sources sit near 1 V, so the
    # real threshold is higher and this check errs on the safe side.
    swing = design["swing"] * CORNER_SUPPLY[corner] / design["vdd"]
    i_ss1 = design["alpha"] / (1 + design["alpha"]) * swing / load_ohms
    data = curve(mos, "nfet_01v8", design["length"], 0.5)
    floor = 2 * v_omin(at_density(data, i_ss1 / design["w_data"], "gm_id"))
    threshold = at_density(data, i_ss1 / design["w_data"], "vth")
    return {"corner": corner, "swing": swing, "floor": floor, "threshold": threshold,
            "ok": floor <= swing <= threshold}


def load_resistance(resistors, corner):
    for row in resistors:
        if row["corner"] == corner and (row["w_um"], row["l_um"]) == LOAD_RESISTOR:
            return row["ohms"]
    raise TableError(f"no load resistor at {corner}")


# CORNERS AND CROSSINGS
# Corners and hot crossings with low passives come from the cell's limits. ff_hot is also run at 1.89 V
# as its row asks, and ss at -40 C.
EXTRA_CROSSINGS = {
    "ff_hot_1v89": ("ff_hot", {"vdd": 1.89}),
    "ss_cold": ("ss", {"temp": -40}),
}
GM_R_MIN = 1.4
WIRING_F = 30e-15            # extracted wiring on each latch node, F
IB_CML = 20e-6               # only sets the replica amplifier's tail, A
CLOCK_BIAS = 0.9             # common mode of the divider bench's clock, V
LATCHES = (("q1p", "q1n"), ("op", "on"))
MOS_PARAMETERS = ("id", "gm", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo", "capbd", "capbs")
BALANCE = 0.05               # largest current share between the two devices of a pair


class OpError(ValueError):
    pass


def read_corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise OpError(f"{path}: missing")
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    corners = {}
    for entry in entries:
        try:
            corners[entry["name"]] = {"process": entry["process"], "vdd": float(entry["vdd"]),
                                      "temp": float(entry["temp"]), "passives": entry.get("res", "typ")}
        except KeyError as error:
            raise OpError(f"{path}: corner without {error}") from None
    for name, (base, changes) in EXTRA_CROSSINGS.items():
        if base not in corners:
            raise OpError(f"{path}: no corner {base} for the crossing {name}")
        corners[name] = {**corners[base], **changes}
    return corners


def model_lines(process, passives, library=MODELS):
    """The kit's section for the process, with its passive corner swapped in where it differs."""
    library = Path(library)
    match = re.search(rf"^\.lib {re.escape(process)}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not match:
        raise OpError(f"{library}: no section {process}")
    text = match[1]
    if passives != "typ":
        if "res_nom" not in text or "res_typical__cap_typical" not in text:
            raise OpError(f"{library}: section {process} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        text = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    lines = []
    for line in text.splitlines():
        if line.startswith(".lib"):
            raise OpError(f"{library}: section {process} calls another section")
        if line.startswith(".include"):
            target = library.parent / line.split()[1].strip("\"'")
            if not target.is_file():
                raise OpError(f"{target}: missing")
            lines.append(f".include {target}")
        elif line.startswith("."):
            lines.append(line)
    return lines


# CELL NETLIST
def read_cell(path=CELL, name="cml_div23"):
    """Devices of the subcircuit as name, nodes, model and parameters."""
    path = Path(path)
    if not path.is_file():
        raise OpError(f"{path}: missing")
    cards = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            cards.append(line)
    devices = []
    inside = False
    for card in cards:
        words = card.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            if inside:
                return ports, devices
            continue
        if not inside or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise OpError(f"{path}: {words[0]} has no kit model")
        position = words.index(model)
        parameters = {}
        for word in words[position + 1:]:
            key, _, value = word.partition("=")
            parameters[key] = value
        devices.append({"name": words[0].lower(), "nodes": words[1:position], "model": model,
                        "parameters": parameters})
    raise OpError(f"{path}: no subcircuit {name}")


def kind(device):
    model = device["model"]
    if "fet" in model:
        return "mos"
    if "cap_mim" in model:
        return "mim"
    if "res_" in model:
        return "res"
    raise OpError(f"{device['name']}: unknown model {model}")


def latch_devices(devices, outputs):
    """Pairs, tails and loads of the latch with these outputs, found by their connections."""
    positive, negative = outputs
    mos = [device for device in devices if kind(device) == "mos"]

    def pair(condition):
        groups = {}
        for device in mos:
            drain, gate, source = device["nodes"][:3]
            if drain in outputs and condition(drain, gate):
                groups.setdefault(source, []).append(device)
        found = [group for group in groups.values() if sorted(d["nodes"][0] for d in group) == sorted(outputs)]
        return found

    regenerative = pair(lambda drain, gate: gate == (negative if drain == positive else positive))
    data = pair(lambda drain, gate: gate not in outputs)
    if len(regenerative) != 1 or len(data) != 1:
        raise OpError(f"latch {positive}/{negative}: expected one data pair and one regenerative pair")

    def tail(group):
        source = group[0]["nodes"][2]
        tails = [device for device in mos if device["nodes"][0] == source]
        if len(tails) != 1:
            raise OpError(f"latch {positive}/{negative}: {len(tails)} devices drain the pair at {source}")
        return tails[0]

    loads = [device for device in devices if kind(device) == "res" and positive in device["nodes"][:2]]
    if len(loads) != 1:
        raise OpError(f"latch {positive}/{negative}: {len(loads)} load resistors on {positive}")
    return {"data": data[0], "regenerative": regenerative[0], "data_tail": tail(data[0]),
            "regenerative_tail": tail(regenerative[0]), "load": loads[0]}


# OP-POINT DECK
def mos_vector(device, parameter):
    return f"@m.xdut.{device['name']}.m{device['model']}[{parameter}]"


def quantities(ports, devices):
    """Short names of every figure the op point must deliver, with their ngspice vectors."""
    nodes = {node for outputs in LATCHES for node in outputs}
    touching = [device for device in devices if nodes.intersection(device["nodes"])]
    sources = {device["nodes"][2] for device in touching if kind(device) == "mos"}
    tails = [device for device in devices if kind(device) == "mos" and device["nodes"][0] in sources]
    wanted = {}
    for node in sorted(nodes):
        wanted[f"v_{node}"] = f"v({node})" if node in ports else f"v(xdut.{node})"
    for device in touching + [tail for tail in tails if tail not in touching]:
        name = device["name"]
        if kind(device) == "mos":
            for parameter in MOS_PARAMETERS:
                wanted[f"{name}_{parameter}"] = mos_vector(device, parameter)
        elif kind(device) == "mim":
            wanted[f"{name}_c"] = f"@c.xdut.{name}.c1[capacitance]"
        else:
            for end in (0, 1):
                wanted[f"{name}_c{end}"] = f"@c.xdut.{name}.xc{end}.c0[capacitance]"
    return wanted


def op_deck(corner, ports, wanted, datafile, cell=CELL):
    vdd = corner["vdd"]
    missing = [port for port in ("vdd", "vss", "ib_cml", "clkp", "clkn", "p", "mi") if port not in ports]
    if missing:
        raise OpError(f"{cell}: ports {missing} missing")
    lines = [f"cml_div23 op point {corner['process']} {corner['temp']:g} C {vdd:g} V {corner['passives']} passives"]
    lines += model_lines(corner["process"], corner["passives"])
    lines += [
        f".temp {corner['temp']:g}",
        f".param vdd={vdd:g}",
        f".include {cell}",
        f"Vdd vdd 0 {vdd:g}",
        f"Iib vdd ib_cml {IB_CML:g}",
        f"Vclkp clkp 0 {CLOCK_BIAS:g}",
        f"Vclkn clkn 0 {CLOCK_BIAS:g}",
        "Vp p 0 0",
        f"Vmi mi 0 {vdd:g}",
        "Xdut " + " ".join({"vss": "0"}.get(port, port) for port in ports) + " cml_div23",
        ".control",
        "set num_threads=1",
        "op",
    ]
    lines += [f"let {name} = {vector}" for name, vector in wanted.items()]
    lines.append(f"print {' '.join(wanted)} > {datafile}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_op(corner, ports, wanted, workdir, name, cell=CELL):
    workdir = Path(workdir)
    # The signoff loads the kit with ngspice's HSPICE compatibility, so this op point does too.
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    datafile = workdir / f"op_{name}.txt"
    deck = workdir / f"op_{name}.sp"
    deck.write_text(op_deck(corner, ports, wanted, datafile.name, cell))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    except FileNotFoundError:
        raise OpError("ngspice not found") from None
    log = result.stdout + result.stderr
    errors = re.findall(r"(?im)^\s*(?:error|fatal)\b.*$", log)
    if result.returncode != 0 or errors:
        raise OpError(f"ngspice failed at {name}:\n" + "\n".join(errors[:5] or log.splitlines()[-20:]))
    if not datafile.is_file():
        raise OpError(f"ngspice wrote no op point at {name}")
    return datafile.read_text()


def parse_op(text, names):
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise OpError(f"op point line {number} unparsed: {line!r}")
        key, text_value = match[1], match[2]
        if key in values:
            raise OpError(f"op point gives {key} twice")
        values[key] = finite_number(text_value, f"op point {key}", OpError)
    missing = [name for name in names if name not in values]
    if missing:
        raise OpError(f"op point misses {', '.join(missing[:5])}" + (" and more" if len(missing) > 5 else ""))
    return values


# MEASURED FIGURES
def device_capacitances(values, name):
    """Gate-drain, gate-source, gate-bulk and junction capacitances, overlaps included."""
    caps = {parameter: values[f"{name}_{parameter}"] for parameter in MOS_PARAMETERS}
    return {"gd": caps["cgdo"] - caps["cgd"], "gs": caps["cgso"] - caps["cgs"], "gb": caps["cgbo"] - caps["cgb"],
            "db": caps["capbd"], "sb": caps["capbs"]}


def node_capacitance_measured(devices, values, node, complement):
    """Devices, MIM and wiring on one latch node for a differential swing."""
    # A capacitance to the complementary node sees twice the swing, so it counts twice.
    total = WIRING_F
    for device in devices:
        nodes = device["nodes"]
        if kind(device) == "mos":
            drain, gate, source = nodes[:3]
            if node not in (drain, gate, source):
                continue
            caps = device_capacitances(values, device["name"])
            if drain == node:
                total += caps["db"] + caps["gd"] * (2 if gate == complement else 1)
            if source == node:
                total += caps["sb"] + caps["gs"] * (2 if gate == complement else 1)
            if gate == node:
                total += caps["gb"] + caps["gd"] * (2 if drain == complement else 1)
                total += caps["gs"] * (2 if source == complement else 1)
        elif kind(device) == "mim":
            if node in nodes[:2]:
                other = nodes[1] if nodes[0] == node else nodes[0]
                total += values[f"{device['name']}_c"] * (2 if other == complement else 1)
        else:
            for end in (0, 1):
                if nodes[end] == node:
                    total += values[f"{device['name']}_c{end}"]
    return total


def latch_figures(devices, values, outputs, vdd):
    roles = latch_devices(devices, outputs)
    positive, negative = outputs

    def get(device, parameter):
        return values[f"{device['name']}_{parameter}"]

    for role in ("data", "regenerative"):
        first, second = (get(device, "id") for device in roles[role])
        if first <= 0 or second <= 0 or abs(first - second) > BALANCE * (first + second):
            raise OpError(f"latch {positive}/{negative}: {role} pair not balanced at the op point "
                          f"({first * 1e6:.1f} and {second * 1e6:.1f} uA)")
    load = sum(get(device, "id") for device in devices
               if kind(device) == "mos" and device["nodes"][0] == positive)
    drop = vdd - values[f"v_{positive}"]
    if load <= 0 or drop <= 0:
        raise OpError(f"latch {positive}/{negative}: no current in the load")
    r = drop / load
    i_ss1 = get(roles["data_tail"], "id")
    i_ss2 = get(roles["regenerative_tail"], "id")
    gm_data = sum(get(device, "gm") for device in roles["data"]) / 2
    gm_regen = sum(get(device, "gm") for device in roles["regenerative"]) / 2
    id_data = sum(get(device, "id") for device in roles["data"]) / 2
    id_regen = sum(get(device, "id") for device in roles["regenerative"]) / 2
    node_c = [node_capacitance_measured(devices, values, node, other)
              for node, other in (outputs, outputs[::-1])]
    return {
        "r": r, "i_ss1": i_ss1, "i_ss2": i_ss2, "gm_data": gm_data, "gm_regen": gm_regen,
        "gm_id_data": gm_data / id_data, "gm_id_regen": gm_regen / id_regen,
        "gm_id_data_tail": get(roles["data_tail"], "gm") / i_ss1,
        "gm_id_regen_tail": get(roles["regenerative_tail"], "gm") / i_ss2,
        "node_c": sum(node_c) / 2,
    }


def corner_figures(devices, values, vdd, design=DESIGN):
    """gm R (eq. 14), f_osc (eq. 7) and the locking range (eq. 18) from one op point."""
    n = design["n"]
    latches = [latch_figures(devices, values, outputs, vdd) for outputs in LATCHES]
    # The ring's period sums both latches, so eq. 7 takes their mean node capacitance.
    # Every other figure is that of the latch with the weaker regeneration.
    weak = min(latches, key=lambda latch: loop_gain(latch["gm_data"], latch["gm_regen"], latch["r"], n))
    r, i_ss1, i_ss2 = weak["r"], weak["i_ss1"], weak["i_ss2"]
    c = sum(latch["node_c"] for latch in latches) / len(latches)
    alpha = i_ss1 / i_ss2
    omega = self_oscillation(alpha, r, c, n)
    gain = loop_gain(weak["gm_data"], weak["gm_regen"], r, n)

    # The op point holds both pairs balanced. The square law carries the data pair's gm/ID to the
    # whole tail current, where eq. 15 asks for it.
    swing_min = v_omin(weak["gm_id_data"] / math.sqrt(2))
    i_na = 2 / math.pi * i_ss2
    i_da = 2 / math.pi * i_ss1
    drive = design["v_in"] * design["coupling"]
    modulation_n = min(1.0, weak["gm_id_regen_tail"] * drive)
    modulation_d = min(1.0, weak["gm_id_data_tail"] * drive)
    i_inj = abs(modulation_n / 2 * i_na + modulation_d / 2 * i_da * cmath.exp(1j * math.pi / n))
    lock = input_range(locking_phases(i_na, i_da, i_inj, swing_min / r, n), r, c, n)
    flags = []
    if gain < GM_R_MIN:
        flags.append(f"gm*R below {GM_R_MIN}")
    if not (lock[0] <= design["f_in_low"] and lock[1] >= design["f_in_high"]):
        flags.append(f"range misses {design['f_in_low'] / 1e9:g} to {design['f_in_high'] / 1e9:g} GHz")
    return {
        "r": r, "i_ss1": i_ss1, "i_ss2": i_ss2, "swing": (i_ss1 + i_ss2) * r, "gm_r": gain,
        "gm_id_regen": weak["gm_id_regen"], "gm_id_data": weak["gm_id_data"], "v_omin": swing_min,
        "node_c": c, "f_osc": omega / (2 * math.pi), "f_in_low": lock[0], "f_in_high": lock[1], "flags": flags,
    }


def worst(rows):
    """Corner of the lowest gm R, the highest low edge and the lowest high edge."""
    if not rows:
        raise OpError("no corners to judge")
    return {
        "gm_r": min(rows, key=lambda row: row["gm_r"]),
        "f_in_low": max(rows, key=lambda row: row["f_in_low"]),
        "f_in_high": min(rows, key=lambda row: row["f_in_high"]),
    }


def measure_corners(names, corners, cell=CELL):
    ports, devices = read_cell(cell)
    wanted = quantities(ports, devices)
    rows = []
    with tempfile.TemporaryDirectory() as temporary:
        for name in names:
            if name not in corners:
                raise OpError(f"no corner {name}")
            corner = corners[name]
            text = run_op(corner, ports, wanted, temporary, name, cell)
            figures = corner_figures(devices, parse_op(text, wanted), corner["vdd"])
            rows.append({"corner": name, **corner, **figures})
    return rows


def corner_report(rows):
    lines = [f"{'corner':12} {'process':>7} {'temp':>5} {'vdd':>5} {'R':>6} {'I_SS1':>6} {'I_SS2':>6} "
             f"{'swing':>6} {'gm*R':>5} {'gm/ID':>5} {'node C':>6} {'f_osc':>6} {'lock low':>8} {'lock high':>9}",
             f"{'':12} {'':>7} {'C':>5} {'V':>5} {'Ohm':>6} {'uA':>6} {'uA':>6} "
             f"{'mV':>6} {'':>5} {'regen':>5} {'fF':>6} {'GHz':>6} {'GHz':>8} {'GHz':>9}"]
    for row in rows:
        process = row["process"] + ("" if row["passives"] == "typ" else f"/{row['passives']}")
        lines.append(
            f"{row['corner']:12} {process:>7} {row['temp']:5.0f} {row['vdd']:5.2f} {row['r']:6.0f} "
            f"{row['i_ss1'] * 1e6:6.1f} {row['i_ss2'] * 1e6:6.1f} {row['swing'] * 1e3:6.0f} {row['gm_r']:5.2f} "
            f"{row['gm_id_regen']:5.1f} {row['node_c'] * 1e15:6.1f} {row['f_osc'] / 1e9:6.3f} "
            f"{row['f_in_low'] / 1e9:8.3f} {row['f_in_high'] / 1e9:9.3f}"
            + ("  " + ", ".join(row["flags"]).upper() if row["flags"] else ""))
    picks = worst(rows)
    lines.append(f"worst: gm*R {picks['gm_r']['gm_r']:.2f} at {picks['gm_r']['corner']}, "
                 f"low edge {picks['f_in_low']['f_in_low'] / 1e9:.3f} GHz at {picks['f_in_low']['corner']}, "
                 f"high edge {picks['f_in_high']['f_in_high'] / 1e9:.3f} GHz at {picks['f_in_high']['corner']}")
    return "\n".join(lines)


def report(result, checks):
    lines = [
        f"I_SS1            {result['i_ss1'] * 1e6:8.1f} uA",
        f"I_SS2            {result['i_ss2'] * 1e6:8.1f} uA",
        f"alpha            {result['alpha']:8.2f}",
        f"R                {result['r']:8.0f} Ohm",
        f"C total          {result['c_total'] * 1e15:8.1f} fF",
        f"C parasitic      {result['c_parasitic'] * 1e15:8.1f} fF",
        f"C explicit       {result['c_explicit'] * 1e15:8.1f} fF (MIM {result['mim_side_um']:.1f} um square)",
        f"W data pair      {result['w_data']:8.1f} um",
        f"W regen pair     {result['w_regen']:8.1f} um",
        f"W tail data      {result['w_tail_data']:8.1f} um",
        f"W tail regen     {result['w_tail_regen']:8.1f} um",
        f"swing            {result['swing'] * 1e3:8.0f} mV",
        f"V_Omin           {result['v_omin'] * 1e3:8.0f} mV",
        f"f_osc            {result['f_osc'] / 1e9:8.3f} GHz",
        f"loop gain        {result['loop_gain']:8.2f}",
        f"tail modulation  {result['modulation']:8.2f}",
        f"locking range    {result['f_in_low'] / 1e9:8.3f} to {result['f_in_high'] / 1e9:.3f} GHz input",
    ]
    for check in checks:
        verdict = "ok" if check["ok"] else "OUT OF HEADROOM"
        lines.append(f"headroom {check['corner']}      2 V_Omin {check['floor'] * 1e3:4.0f} mV, swing "
                     f"{check['swing'] * 1e3:4.0f} mV, threshold {check['threshold'] * 1e3:4.0f} mV: {verdict}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="geometric sizing of the CML 2/3 cell")
    parser.add_argument("--tables", default=str(TABLES))
    parser.add_argument("--cell", default=str(CELL))
    parser.add_argument("--corners", nargs="+", help="corners and crossings of the op-point table, all by default")
    parser.add_argument("--design-only", action="store_true", help="only the tt design printout")
    for key in ("i_ss2", "alpha", "swing", "f_osc", "w_data", "w_regen"):
        parser.add_argument(f"--{key.replace('_', '-')}", type=float, default=DESIGN[key])
    args = parser.parse_args(argv)
    design = dict(DESIGN)
    for key in ("i_ss2", "alpha", "swing", "f_osc", "w_data", "w_regen"):
        design[key] = getattr(args, key)
    if design["alpha"] <= 0 or design["i_ss2"] <= 0 or design["swing"] <= 0:
        parser.error("alpha, i_ss2 and swing must be positive")

    tables = Path(args.tables)
    try:
        resistors = read_csv(tables / "resistor.csv", RESISTOR_FIELDS)
        mos_tt = read_csv(tables / "mos_tt.csv", MOS_FIELDS)
        result = size(design, mos_tt, resistors)
        checks = []
        for corner in ("ss", "ff"):
            mos = read_csv(tables / f"mos_{corner}.csv", MOS_FIELDS)
            checks.append(headroom(design, corner, mos, load_resistance(resistors, corner)))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(report(result, checks))

    rows = []
    if not args.design_only:
        try:
            corners = read_corners()
            rows = measure_corners(args.corners or list(corners), corners, Path(args.cell).resolve())
        except OpError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        print()
        print(f"Op point of {Path(args.cell).name} at each corner, {WIRING_F * 1e15:.0f} fF of wiring on each node, "
              f"{design['v_in'] * 2e3:.0f} mV differential input, modulus {design['n']}")
        print(corner_report(rows))
    failures = []
    if result["loop_gain"] < 1:
        failures.append("loop gain below 1 (eq. 14)")
    if not result["covers"]:
        failures.append("locking range misses the input range")
    if result["c_explicit"] < 0:
        failures.append("parasitics alone exceed the capacitance of eq. 7")
    failures += [f"swing out of headroom at {check['corner']}" for check in checks if not check["ok"]]
    failures += [f"{flag} at {row['corner']}" for row in rows for flag in row["flags"]]
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"

# DESIGN POINT
# f_osc is well above the 0.49 GHz that centres 0.75 to 1.3 GHz on paper, because with that much
# node capacitance the cell stopped at 1.34 GHz at ss in the divider bench. The tails run at a low
# gm/ID so that the clock cannot pump their mean current far above the replica's.
DESIGN = {
    "n": 2,                  # latches in the ring
    "i_ss2": 240e-6,         # regenerative pair tail, A
    "alpha": 0.78,           # I_SS1 / I_SS2
    "swing": 0.365,          # I_tail * R at tt, V
    "f_osc": 0.9e9,          # self-oscillation target, Hz
    "f_in_low": 0.75e9,      # required input range, Hz
    "f_in_high": 1.3e9,
    "v_in": 0.15,            # each side of the 300 mV differential peak, V
    "coupling": 0.95,        # share of the clock reaching the tail gates
    "w_data": 8.0,           # data pair, um
    "w_regen": 12.0,         # regenerative pair, um
    "gm_id_tail": 6.0,      # clocked tails, 1/V
    "length": 0.15,
    "load_um": 8.0,          # gate width of the next stage on each output, um
    "wire_f": 4e-15,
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
                try:
                    value = float(text)
                except ValueError:
                    raise TableError(f"{path}:{number}: {field} is not a number: {text!r}") from None
                if not math.isfinite(value):
                    raise TableError(f"{path}:{number}: {field} is not finite")
                parsed[field] = value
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
    if phases is None:
        lock = (0.0, 0.0)
    else:
        low, high = locking_range(phases[0], phases[1], r, c_total)
        lock = (max(0.0, low) * n / (2 * math.pi), high * n / (2 * math.pi))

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
    failures = []
    if result["loop_gain"] < 1:
        failures.append("loop gain below 1 (eq. 14)")
    if not result["covers"]:
        failures.append("locking range misses the input range")
    if result["c_explicit"] < 0:
        failures.append("parasitics alone exceed the capacitance of eq. 7")
    failures += [f"swing out of headroom at {check['corner']}" for check in checks if not check["ok"]]
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

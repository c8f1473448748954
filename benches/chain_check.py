import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import chain_sequence  # noqa: E402

STATE_FILE = "tests/cases/chain_states.in"
LANE_FILE = "chain_lane{lane}"
LANE_LINE = re.compile(r"^lane (\d+) at (\S+) Hz written\s*$")
COLUMNS = {
    "div": "v(div)",
    "r0": "v(r0)", "r1": "v(r1)", "r2": "v(r2)", "r3": "v(r3)",
    "mop": "v(xchain.mop)", "mon": "v(xchain.mon)",
    "ckp": "v(xchain.xcell1.ckp)", "ckn": "v(xchain.xcell1.ckn)",
    "clk2": "v(xchain.clk2)", "sb2": "v(xchain.xcell2.sb)",
    "clk3": "v(xchain.clk3)", "sb3": "v(xchain.xcell3.sb)",
}
RATIO_BITS = ("r0", "r1", "r2", "r3")
PERIOD_TOLERANCE = 0.25   # input periods; one missing or extra input period reads 1.0
LOGIC_LOW = 0.2           # share of vdd
LOGIC_HIGH = 0.8


class MeasurementError(Exception):
    pass


# WAVEFORMS

def read_lane(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: unreadable number") from None
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: no time column")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: no data")
    data = np.array(rows)
    lane = {"time": data[:, 0]}
    for name, vector in COLUMNS.items():
        if vector not in header:
            raise MeasurementError(f"{path}: no column {vector}")
        lane[name] = data[:, header.index(vector)]
    if np.any(np.diff(lane["time"]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return lane


def crossings(time, value, threshold, rising=True):
    """Interpolated instants at which value crosses threshold in one direction."""
    if rising:
        index = np.flatnonzero((value[:-1] < threshold) & (value[1:] >= threshold))
    else:
        index = np.flatnonzero((value[:-1] >= threshold) & (value[1:] < threshold))
    before, after = value[index], value[index + 1]
    share = (threshold - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def first_after(instants, start):
    position = np.searchsorted(instants, start, side="right")
    return instants[position] if position < len(instants) else np.nan


def last_before(instants, end):
    position = np.searchsorted(instants, end, side="left")
    return instants[position - 1] if position > 0 else np.nan


# RATIO AND PERIODS

def decode_ratios(lane, instants, vdd):
    """ratio[3:0] at the cell inputs at each instant; a bit between the logic levels is an error."""
    ratios = []
    for instant in instants:
        ratio = 0
        for weight, name in enumerate(RATIO_BITS):
            level = np.interp(instant, lane["time"], lane[name]) / vdd
            if level >= LOGIC_HIGH:
                ratio |= 1 << weight
            elif level > LOGIC_LOW:
                raise MeasurementError(f"{name} at {level:.2f} of vdd at {instant * 1e9:.3f} ns")
        ratios.append(ratio)
    return ratios


def locate(applied, expected):
    """Index of the first period at which the applied ratios run through the expected sequence."""
    width = len(expected)
    for start in range(len(applied) - width + 1):
        if applied[start:start + width] == expected:
            return start
    raise MeasurementError("the applied ratios never run through the player's sequence")


def wrong_periods(edges, ratios, fin):
    """Indices of periods whose length in input periods differs from the ratio applied in them."""
    lengths = np.diff(edges) * fin
    return [k for k, (length, ratio) in enumerate(zip(lengths, ratios)) if abs(length - ratio) > PERIOD_TOLERANCE]


# SAMPLING INSTANTS

def sampling_instants(lane, edges, vdd):
    """Per div edge, the instant from which each cell passes its p bit to the node that stores it.

    Cell 1 (CML) stores the swallow decision in its end-of-cycle latch, transparent while
    ckp - ckn is positive. Its instant is the rise of ckp - ckn that opens the phase in which the
    latch closes (the first fall after mop rose ahead of the edge), because the latch needs that
    phase to swing. Cells 2 and 3 store p on a rising clock with s set (sb low), one static gate
    after p, so their instant is that clock rise.
    """
    time = lane["time"]
    threshold = vdd / 2
    mop_rises = crossings(time, lane["mop"] - lane["mon"], 0.0)
    clock_rises = crossings(time, lane["ckp"] - lane["ckn"], 0.0)
    clock_falls = crossings(time, lane["ckp"] - lane["ckn"], 0.0, rising=False)
    armed = {}
    for cell, clock, swallow in (("cell2", "clk2", "sb2"), ("cell3", "clk3", "sb3")):
        rises = crossings(time, lane[clock], threshold)
        armed[cell] = rises[np.interp(rises, time, lane[swallow]) < threshold]
    instants = {"cell1": [], "cell2": [], "cell3": []}
    for edge in edges:
        rise = last_before(mop_rises, edge)
        close = first_after(clock_falls, rise) if np.isfinite(rise) else np.nan
        instants["cell1"].append(last_before(clock_rises, close) if np.isfinite(close) else np.nan)
        for cell, stored in armed.items():
            instants[cell].append(first_after(stored, edge))
    return {cell: np.array(values) for cell, values in instants.items()}


def settle_times(lane, edges, vdd):
    """Per div edge, the last mid-rail crossing of any ratio bit before the next edge, or nan if none moved."""
    time = lane["time"]
    moves = np.sort(np.concatenate([
        np.concatenate([crossings(time, lane[name], vdd / 2, rising) for rising in (True, False)])
        for name in RATIO_BITS]))
    settled = []
    for edge, following in zip(edges[:-1], edges[1:]):
        inside = moves[(moves > edge) & (moves < following)]
        settled.append(inside[-1] if len(inside) else np.nan)
    return np.array(settled)


# LANE

def analyse_lane(lane, fin, expected, vdd):
    edges = crossings(lane["time"], lane["div"], vdd / 2)
    if len(edges) < len(expected) + 2:
        raise MeasurementError(f"only {len(edges)} div edges at {fin / 1e9:.3f} GHz")
    middles = (edges[:-1] + edges[1:]) / 2
    applied = decode_ratios(lane, middles, vdd)
    start = locate(applied, expected)
    judged = slice(start, start + len(expected))
    judged_edges = edges[start:start + len(expected) + 1]
    wrong = wrong_periods(judged_edges, applied[judged], fin)

    instants = sampling_instants(lane, judged_edges[:-1], vdd)
    earliest = np.min(np.vstack([instants[cell] for cell in ("cell1", "cell2", "cell3")]), axis=0)
    if not np.all(np.isfinite(earliest)):
        raise MeasurementError(f"a cell never took its p bit after a div edge at {fin / 1e9:.3f} GHz")
    settled = settle_times(lane, judged_edges, vdd)
    moved = np.isfinite(settled)
    if not np.any(moved):
        raise MeasurementError(f"no ratio bit moved at {fin / 1e9:.3f} GHz")
    margins = earliest[moved] - settled[moved]
    offsets = {cell: instants[cell] - judged_edges[:-1] for cell in instants}
    return {
        "periods": len(expected),
        "wrong": len(wrong),
        "transitions": len(chain_sequence.transitions(applied[judged])),
        "settle_margin": float(np.min(margins)),
        "settle": float(np.max(settled[moved] - judged_edges[:-1][moved])),
        "sample": {cell: float(np.nanmin(values)) for cell, values in offsets.items()},
    }


def frequency_tag(fin):
    return f"{fin / 1e9:.2f}ghz".replace(".", "p")


def read_lanes(log_path):
    if not os.path.isfile(log_path):
        raise MeasurementError(f"{log_path}: no such file")
    lanes = {}
    with open(log_path) as handle:
        for line in handle:
            match = LANE_LINE.match(line.strip())
            if match:
                lanes[int(match.group(1))] = float(match.group(2))
    if sorted(lanes) != [0, 1, 2, 3]:
        raise MeasurementError(f"{log_path}: lanes {sorted(lanes)} written, 0 to 3 expected")
    return lanes


def measure(run_dir, state_file, vdd):
    player = chain_sequence.read_state_file(state_file)
    expected = player[chain_sequence.LEAD:]
    lanes = read_lanes(os.path.join(run_dir, "run.log"))
    results = {}
    for lane, fin in lanes.items():
        data = read_lane(os.path.join(run_dir, LANE_FILE.format(lane=lane)))
        results[fin] = analyse_lane(data, fin, expected, vdd)
    return results


def report(results):
    lines = [f"wrong_periods = {sum(result['wrong'] for result in results.values())}"]
    for fin, result in sorted(results.items()):
        tag = frequency_tag(fin)
        lines.append(f"wrong_periods_{tag} = {result['wrong']}")
        lines.append(f"checked_periods_{tag} = {result['periods']}")
        lines.append(f"transitions_{tag} = {result['transitions']}")
    clamp = results[max(results)]
    lines.append(f"settle_margin_ps = {clamp['settle_margin'] * 1e12:.1f}")
    lines.append(f"settle_ps = {clamp['settle'] * 1e12:.1f}")
    for cell, offset in clamp["sample"].items():
        lines.append(f"sample_{cell}_ps = {offset * 1e12:.1f}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run_dir = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    try:
        if vdd_text is None:
            raise MeasurementError("SIGNOFF_VDD is not set")
        results = measure(run_dir, STATE_FILE, float(vdd_text))
    except (MeasurementError, ValueError) as error:
        print(f"chain_check: {error}", file=sys.stderr)
        return 1
    for line in report(results):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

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
    "op": "v(xchain.op)", "on": "v(xchain.on)",
    "mi1": "v(xchain.mi1)", "mit": "v(xchain.xcell1.mit)",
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

def read_bits(lane, names, instants, vdd):
    """Bits names[0], names[1], ... as weights 1, 2, ... at each instant; a bit between the logic levels is an error."""
    values = []
    for instant in instants:
        value = 0
        for weight, name in enumerate(names):
            level = np.interp(instant, lane["time"], lane[name]) / vdd
            if level >= LOGIC_HIGH:
                value |= 1 << weight
            elif level > LOGIC_LOW:
                raise MeasurementError(f"{name} at {level:.2f} of vdd at {instant * 1e9:.3f} ns")
        values.append(value)
    return values


def decode_ratios(lane, edges, falls, vdd):
    """ratio[3:0] applied in each period between consecutive div edges.

    r3..r1 are read in the middle of the period. r0 is read halfway from the edge to the falling
    edge of div, because its flop loads the following period's bit just after that falling edge.
    """
    middles = (edges[:-1] + edges[1:]) / 2
    upper = read_bits(lane, RATIO_BITS[1:], middles, vdd)
    bit0 = read_bits(lane, RATIO_BITS[:1], (edges[:-1] + falls) / 2, vdd)
    return [(high << 1) | low for high, low in zip(upper, bit0)]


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
    latch closes (the first fall after the mop rise that made the edge), because the latch needs that
    phase to swing. Cells 2 and 3 store p on a rising clock with s set (sb low), one static gate
    after p, so their instant is that clock rise.
    """
    time = lane["time"]
    threshold = vdd / 2
    mop_rises = crossings(time, lane["mop"] - lane["mon"], 0.0)
    div_falls = crossings(time, lane["div"], threshold, rising=False)
    clock_rises = crossings(time, lane["ckp"] - lane["ckn"], 0.0)
    clock_falls = crossings(time, lane["ckp"] - lane["ckn"], 0.0, rising=False)
    armed = {}
    for cell, clock, swallow in (("cell2", "clk2", "sb2"), ("cell3", "clk3", "sb3")):
        rises = crossings(time, lane[clock], threshold)
        armed[cell] = rises[np.interp(rises, time, lane[swallow]) < threshold]
    instants = {"cell1": [], "cell2": [], "cell3": []}
    for edge in edges:
        # Take the last mop rise before div falls, not before the edge. At ff and 0.6 GHz mop - mon
        # rises slowly and the converter switches a few ps before it crosses zero.
        rise = last_before(mop_rises, first_after(div_falls, edge))
        close = first_after(clock_falls, rise) if np.isfinite(rise) else np.nan
        instants["cell1"].append(last_before(clock_rises, close) if np.isfinite(close) else np.nan)
        for cell, stored in armed.items():
            instants[cell].append(first_after(stored, edge))
    return {cell: np.array(values) for cell, values in instants.items()}


def bit_moves(lane, names, vdd):
    time = lane["time"]
    return np.sort(np.concatenate([
        crossings(time, lane[name], vdd / 2, rising) for name in names for rising in (True, False)]))


def last_inside(moves, starts, ends):
    """Per window, the last move after its start and before its end, or nan if none."""
    settled = []
    for start, end in zip(starts, ends):
        inside = moves[(moves > start) & (moves < end)]
        settled.append(inside[-1] if len(inside) else np.nan)
    return np.array(settled)


def settle_times(lane, edges, falls, vdd):
    """Per period, the last mid-rail crossing of r3..r1 and that of r0, or nan where they held.

    r3..r1 are watched from the period's own edge to the next. r0 is watched from the falling edge
    of div in the period before (falls[0]) to the falling edge in this one.
    """
    upper = last_inside(bit_moves(lane, RATIO_BITS[1:], vdd), edges[:-1], edges[1:])
    bit0 = last_inside(bit_moves(lane, RATIO_BITS[:1], vdd), falls[:-1], falls[1:])
    return upper, bit0


# MODULUS SETUP

def modulus_setup(lane, start, end, vdd):
    """Per move of mi1 between start and end, the setup of mit before the rise of o that must take it.

    Cell 2 moves mi1 on a fall of clk2, which follows a fall of o. Latch 3 of cell 1 passes
    mi AND o, so the next rise of o must see the new level at the switch gate (mit). That rise is
    the deadline, although latch 3 opens only on the clock fall after it. It is found from the fall
    of clk2 that moved mi1, never from mit, so a mit that misses its rise reads negative.
    """
    time = lane["time"]
    threshold = vdd / 2
    output = lane["op"] - lane["on"]
    output_rises = crossings(time, output, 0.0)
    output_falls = crossings(time, output, 0.0, rising=False)
    clock_falls = crossings(time, lane["clk2"], threshold, rising=False)
    setups = {}
    delays = []
    for rising in (True, False):
        arrivals = crossings(time, lane["mit"], threshold, rising)
        setups[rising] = []
        for move in crossings(time, lane["mi1"], threshold, rising):
            if not start < move < end:
                continue
            launch = last_before(output_falls, last_before(clock_falls, move))
            deadline = first_after(output_rises, launch) if np.isfinite(launch) else np.nan
            arrival = first_after(arrivals, move)
            if not np.isfinite(deadline) or not np.isfinite(arrival):
                raise MeasurementError(f"mi1 {'rise' if rising else 'fall'} at {move * 1e9:.3f} ns has no "
                                       "launching clk2 fall, no rise of o after it, or no mit move")
            setups[rising].append(deadline - arrival)
            delays.append(arrival - move)
    if not setups[True] or not setups[False]:
        raise MeasurementError("mi1 never rose or never fell in the judged periods")
    return {
        "rise": float(np.min(setups[True])),
        "fall": float(np.min(setups[False])),
        "delay": float(np.max(delays)),
    }


# LANE

def analyse_lane(lane, fin, expected, vdd):
    edges = crossings(lane["time"], lane["div"], vdd / 2)
    if len(edges) < len(expected) + 3:
        raise MeasurementError(f"only {len(edges)} div edges at {fin / 1e9:.3f} GHz")
    div_falls = crossings(lane["time"], lane["div"], vdd / 2, rising=False)
    falls = np.array([first_after(div_falls, edge) for edge in edges[:-1]])
    applied = decode_ratios(lane, edges, falls, vdd)

    # the period before the first judged one gives r0 its settling window
    start = locate(applied[1:], expected) + 1
    judged = slice(start, start + len(expected))
    judged_edges = edges[start:start + len(expected) + 1]
    wrong = wrong_periods(judged_edges, applied[judged], fin)

    instants = sampling_instants(lane, judged_edges[:-1], vdd)
    for cell, values in instants.items():
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{cell} never took its p bit after a div edge at {fin / 1e9:.3f} GHz")
    judged_falls = falls[start - 1:start + len(expected)]
    upper, bit0 = settle_times(lane, judged_edges, judged_falls, vdd)
    upper_moved, bit0_moved = np.isfinite(upper), np.isfinite(bit0)
    if not np.any(upper_moved) or not np.any(bit0_moved):
        raise MeasurementError(f"r0 or r3..r1 never moved at {fin / 1e9:.3f} GHz")
    upper_margin = np.minimum(instants["cell2"], instants["cell3"])[upper_moved] - upper[upper_moved]
    bit0_margin = instants["cell1"][bit0_moved] - bit0[bit0_moved]
    offsets = {cell: instants[cell] - judged_edges[:-1] for cell in instants}
    setup = modulus_setup(lane, judged_edges[0], judged_edges[-1], vdd)
    return {
        "periods": len(expected),
        "wrong": len(wrong),
        "transitions": len(chain_sequence.transitions(applied[judged])),
        "settle_margin": float(min(np.min(upper_margin), np.min(bit0_margin))),
        "upper_margin": float(np.min(upper_margin)),
        "bit0_margin": float(np.min(bit0_margin)),
        "settle": float(np.max(upper[upper_moved] - judged_edges[:-1][upper_moved])),
        "bit0_settle": float(np.max(bit0[bit0_moved] - judged_falls[:-1][bit0_moved])),
        "sample": {cell: float(np.min(values)) for cell, values in offsets.items()},
        "mit_setup": min(setup["rise"], setup["fall"]),
        "mit_rise_setup": setup["rise"],
        "mit_fall_setup": setup["fall"],
        "mit_delay": setup["delay"],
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
        lines.append(f"mit_setup_{tag}_ps = {result['mit_setup'] * 1e12:.1f}")
    clamp = results[max(results)]
    lines.append(f"settle_margin_ps = {clamp['settle_margin'] * 1e12:.1f}")
    lines.append(f"upper_margin_ps = {clamp['upper_margin'] * 1e12:.1f}")
    lines.append(f"bit0_margin_ps = {clamp['bit0_margin'] * 1e12:.1f}")
    lines.append(f"settle_ps = {clamp['settle'] * 1e12:.1f}")
    lines.append(f"bit0_settle_ps = {clamp['bit0_settle'] * 1e12:.1f}")
    for cell, offset in clamp["sample"].items():
        lines.append(f"sample_{cell}_ps = {offset * 1e12:.1f}")
    lines.append(f"mit_setup_ps = {clamp['mit_setup'] * 1e12:.1f}")
    lines.append(f"mit_rise_setup_ps = {clamp['mit_rise_setup'] * 1e12:.1f}")
    lines.append(f"mit_fall_setup_ps = {clamp['mit_fall_setup'] * 1e12:.1f}")
    lines.append(f"mi_to_mit_ps = {clamp['mit_delay'] * 1e12:.1f}")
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

import os
import sys

import numpy as np

DATA_FILE = "spine_end.txt"
SETTLE_BEFORE_FIRST_TOGGLE = 20e-9  # start-up of the deck is not judged
TAIL = 7e-9                         # end of each select interval that must show the new clock
PLL_MIN_RISES = 6                   # 1.22 GHz gives 8 or 9 rises in the tail
REF_MAX_RISES = 1                   # 100 MHz gives at most 1


class DataError(Exception):
    pass


# INPUT
def load(path):
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise DataError(f"{path}:{number}: cannot read {line.strip()!r}")
    if len(rows) < 3:
        raise DataError(f"{path}: too few rows")
    widths = {len(row) for row in rows}
    if widths != {len(header)}:
        raise DataError(f"{path}: rows do not match the header {header}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DataError(f"{path}: time is not increasing")
    return {name: data[:, column] for column, name in enumerate(header)}


def column(table, name):
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise DataError(f"no column {name}, only {list(table)}")


# EDGES AND PULSES
def crossings(time, voltage, level):
    """Crossing times by linear interpolation, and whether each one rises."""
    above = voltage > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = voltage[index], voltage[index + 1]
    instants = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return instants, above[index + 1]


def pulses(time, voltage, level, start=None):
    """Every complete high or low pulse: (start, width, high)."""
    instants, rising = crossings(time, voltage, level)
    result = []
    for k in range(len(instants) - 1):
        if start is not None and instants[k] < start:
            continue
        result.append((instants[k], instants[k + 1] - instants[k], bool(rising[k])))
    return result


def shortest(pulse_list):
    if not pulse_list:
        raise DataError("no complete pulse")
    return min(pulse_list, key=lambda pulse: pulse[1])


# HAND-OVERS
def missed_handovers(time, out, sel, level):
    """Count select intervals whose tail does not carry the selected clock."""
    toggles, sel_rising = crossings(time, sel, level)
    if len(toggles) < 2:
        raise DataError("select never toggles")
    edges, out_rising = crossings(time, out, level)
    rises = edges[out_rising]
    missed = 0
    for k in range(len(toggles)):
        end = toggles[k + 1] if k + 1 < len(toggles) else time[-1]
        if end - toggles[k] < 2 * TAIL:
            raise DataError(f"select interval at {toggles[k]:.3e} s is too short to judge")
        count = np.count_nonzero((rises > end - TAIL) & (rises <= end))
        if sel_rising[k]:
            missed += count < PLL_MIN_RISES
        else:
            missed += count > REF_MAX_RISES
    return missed, len(toggles)


def evaluate(table):
    time = column(table, "time")
    out = column(table, "v(arr)")
    sel = column(table, "v(sel)")
    supply = column(table, "v(vdd_sp)")
    level = 0.5 * float(np.median(supply))
    if level <= 0:
        raise DataError("supply is not positive")

    toggles, _ = crossings(time, sel, level)
    if len(toggles) == 0:
        raise DataError("select never toggles")
    start = toggles[0] - SETTLE_BEFORE_FIRST_TOGGLE
    pulse_list = pulses(time, out, level, start)
    _, width, _ = shortest(pulse_list)
    missed, count = missed_handovers(time, out, sel, level)
    return {
        "min_pulse_ps": width * 1e12,
        "pulses": len(pulse_list),
        "handovers": count,
        "missed_handovers": missed,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = evaluate(load(os.path.join(folder, DATA_FILE)))
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"min_pulse_ps = {figures['min_pulse_ps']:.2f}")
    print(f"pulses = {figures['pulses']}")
    print(f"handovers = {figures['handovers']}")
    print(f"missed_handovers = {figures['missed_handovers']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

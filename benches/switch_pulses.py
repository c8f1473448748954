import os
import sys

import numpy as np

DATA_FILE = "spine_end.txt"
SETTLE_BEFORE_FIRST_TOGGLE = 20e-9  # start-up of the deck is not judged
TAIL = 7e-9                         # end of each select interval that must show the new clock
PLL_MIN_RISES = 6                   # 1.236 GHz gives 8 or 9 rises in the tail
REF_MAX_RISES = 1                   # 100 MHz gives at most 1
PHASE_APART = 0.02                  # en falls closer than this, in PLL periods, count as one phase
MIN_PHASES = 10
STOP_GAP = 10                       # PLL periods without a rise that mark the stopped clock
REF_TO_SPINE = 2e-9                 # a spine edge this soon after a reference edge is the reference's
REF_GAP = 4e-9                      # and it ends a gap this long, which no PLL pulse leaves
RESET_PHASES = 5
RESET_CYCLES = 3                    # reference cycles that a reset must be held low
LOCK_RISES = 3                      # spine rises in the last four PLL periods before a reset in lock
EN_AFTER_RELEASE = 20e-9            # en falls this soon after a reset's release belong to the reset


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
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise DataError(f"{path}: time runs backwards")
    # Steps under the printed resolution (about 0.1 fs) show as repeated
    # times. Only the last row of each run is kept.
    data = data[np.append(step > 0, True)]
    if len(data) < 3:
        raise DataError(f"{path}: too few rows")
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


# SWITCH UNDER PLL_CTRL
def rises(time, voltage, level):
    instants, rising = crossings(time, voltage, level)
    return instants[rising]


def falls(time, voltage, level):
    instants, rising = crossings(time, voltage, level)
    return instants[~rising]


def pll_stop(pll_rises, period):
    """Last PLL rise before the one long gap, and the rise that ends it."""
    gaps = np.diff(pll_rises)
    long = np.nonzero(gaps > STOP_GAP * period)[0]
    if len(long) != 1:
        raise DataError(f"{len(long)} stops of the PLL clock, expected one")
    return pll_rises[long[0]], pll_rises[long[0] + 1]


def disable_phases(en_falls, pll_rises, period):
    """Phase of each en fall after the last PLL rise, for falls with the PLL running."""
    phases = []
    for instant in en_falls:
        before = pll_rises[pll_rises < instant]
        after = pll_rises[pll_rises > instant]
        if len(before) == 0 or len(after) == 0 or instant - before[-1] > period or after[0] - instant > period:
            continue
        phases.append((instant - before[-1]) / period)
    return phases


def distinct_phases(phases):
    """Phases that lie at least PHASE_APART from the previous one, around the circle."""
    if not phases:
        return 0
    ordered = sorted(phase % 1.0 for phase in phases)
    count = 1
    for before, after in zip(ordered, ordered[1:]):
        count += after - before >= PHASE_APART
    if count > 1 and ordered[0] + 1.0 - ordered[-1] < PHASE_APART:
        count -= 1
    return count


def reset_spans(time, rst, level):
    """Fall and release of every reset after power-up, which starts low."""
    releases = rises(time, rst, level)
    spans = []
    for fall in falls(time, rst, level):
        later = releases[releases > fall]
        if len(later) == 0:
            raise DataError(f"reset at {fall * 1e9:.3f} ns is never released")
        spans.append((fall, later[0]))
    return spans


def logic_signals(table):
    """The second switch's waveforms under pll_ctrl, with the edges that both evaluations use."""
    signals = {name: column(table, f"v({node})") for name, node in
               (("out", "arrb"), ("sel", "selb"), ("en", "enb"), ("pll", "clk_pllb"), ("ref", "clk_ref"),
                ("rst", "srstb"))}
    signals["time"] = column(table, "time")
    level = 0.5 * float(np.median(column(table, "v(vdd_sp)")))
    signals["level"] = level
    signals["pll_rises"] = rises(signals["time"], signals["pll"], level)
    if len(signals["pll_rises"]) < 3:
        raise DataError("the PLL clock of the switch under pll_ctrl does not run")
    signals["period"] = float(np.median(np.diff(signals["pll_rises"])))
    signals["out_rises"] = rises(signals["time"], signals["out"], level)
    signals["ref_rises"] = rises(signals["time"], signals["ref"], level)
    signals["resets"] = reset_spans(signals["time"], signals["rst"], level)
    return signals


def evaluate_logic(signals):
    time, sel, level = signals["time"], signals["sel"], signals["level"]
    out_rises, pll_rises, ref_rises = signals["out_rises"], signals["pll_rises"], signals["ref_rises"]
    period = signals["period"]

    if len(out_rises) == 0:
        raise DataError("the spine under pll_ctrl never rises")
    pulse_list = pulses(time, signals["out"], level, out_rises[0])
    _, width, _ = shortest(pulse_list)

    last, restart = pll_stop(pll_rises, period)
    stop = last + 0.5 * period
    if np.interp(stop, time, sel) < level:
        raise DataError(f"sel_pll low when the PLL clock stopped at {stop * 1e9:.1f} ns")
    from_ref = [t for t in out_rises if t > stop
                and np.any((ref_rises < t) & (ref_rises > t - REF_TO_SPINE))]
    stopped_ns = ((from_ref[0] if from_ref else time[-1]) - stop) * 1e9

    en_falls = falls(time, signals["en"], level)
    for fall, release in signals["resets"]:
        en_falls = en_falls[(en_falls < fall) | (en_falls > release + EN_AFTER_RELEASE)]
    phases = disable_phases(en_falls, pll_rises, period)
    distinct = distinct_phases(phases)
    if distinct < MIN_PHASES:
        raise DataError(f"en fell at {distinct} phases of the PLL clock, fewer than {MIN_PHASES}")
    return {
        "logic_min_pulse_ps": width * 1e12,
        "logic_pulses": len(pulse_list),
        "disable_phases": distinct,
        "stopped_ref_ns": stopped_ns,
    }


# RESETS IN LOCK
def reference_on(out_rises, ref_rises, after):
    """First spine rise after a gap that a reference rise has just led."""
    for index in np.nonzero(out_rises > after)[0]:
        instant = out_rises[index]
        led = np.any((ref_rises < instant) & (ref_rises > instant - REF_TO_SPINE))
        if led and index > 0 and instant - out_rises[index - 1] > REF_GAP:
            return instant
    return None


def evaluate_resets(signals):
    time, sel, level = signals["time"], signals["sel"], signals["level"]
    out_rises, pll_rises, ref_rises = signals["out_rises"], signals["pll_rises"], signals["ref_rises"]
    period = signals["period"]

    spans = signals["resets"]
    if not spans:
        raise DataError("no reset in lock")
    if len(ref_rises) < 3:
        raise DataError("the reference does not run")
    ref_period = float(np.median(np.diff(ref_rises)))
    pulse_list = pulses(time, signals["out"], level)

    widths = []
    phases = []
    for fall, release in spans:
        where = f"reset at {fall * 1e9:.3f} ns"
        if release - fall < 0.99 * RESET_CYCLES * ref_period:
            raise DataError(f"{where}: held low {(release - fall) * 1e9:.2f} ns, "
                            f"less than {RESET_CYCLES} reference cycles")
        if np.interp(fall - 1e-9, time, sel) < level:
            raise DataError(f"{where}: sel_pll already low")
        recent = np.count_nonzero((out_rises > fall - 4 * period) & (out_rises < fall))
        if recent < LOCK_RISES:
            raise DataError(f"{where}: the spine end does not carry the PLL clock")
        phase = disable_phases([fall], pll_rises, period)
        if not phase:
            raise DataError(f"{where}: the PLL clock is not running")
        phases += phase
        on = reference_on(out_rises, ref_rises, fall)
        if on is None:
            raise DataError(f"{where}: the reference never reaches the spine end")
        window = [width for start, width, _ in pulse_list if start + width > fall and start < on]
        if not window:
            raise DataError(f"{where}: no complete pulse")
        widths.append(min(window))

    distinct = distinct_phases(phases)
    if distinct < RESET_PHASES:
        raise DataError(f"reset fell at {distinct} phases of the PLL clock, fewer than {RESET_PHASES}")
    return {
        "reset_min_pulse_ps": min(widths) * 1e12,
        "resets": len(spans),
        "reset_phases": distinct,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = load(os.path.join(folder, DATA_FILE))
        figures = evaluate(table)
        signals = logic_signals(table)
        logic = evaluate_logic(signals)
        resets = evaluate_resets(signals)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"min_pulse_ps = {figures['min_pulse_ps']:.2f}")
    print(f"pulses = {figures['pulses']}")
    print(f"handovers = {figures['handovers']}")
    print(f"missed_handovers = {figures['missed_handovers']}")
    print(f"logic_min_pulse_ps = {logic['logic_min_pulse_ps']:.2f}")
    print(f"logic_pulses = {logic['logic_pulses']}")
    print(f"disable_phases = {logic['disable_phases']}")
    print(f"stopped_ref_ns = {logic['stopped_ref_ns']:.2f}")
    print(f"reset_min_pulse_ps = {resets['reset_min_pulse_ps']:.2f}")
    print(f"resets = {resets['resets']}")
    print(f"reset_phases = {resets['reset_phases']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

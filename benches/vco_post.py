import math
import os
import re
import sys

BANDS = 32
POINTS = ("0p5", "0p85", "1p2")
LINE = re.compile(r"^f_b(\d+)_v(0p5|0p85|1p2)_ghz\s*=\s*(\S+)\s*$")
STALLED = re.compile(r"^stalled_bands\s*=\s*(\S+)\s*$")


class TableError(Exception):
    pass


def parse_table(text):
    table = {}
    for line in text.splitlines():
        if not line.startswith("f_b"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise TableError(f"unreadable tuning line: {line.strip()!r}")
        band, point, value = int(match.group(1)), match.group(2), match.group(3)
        try:
            freq = float(value)
        except ValueError:
            raise TableError(f"not a number: {line.strip()!r}") from None
        if not math.isfinite(freq) or freq < 0:
            raise TableError(f"not a frequency: {line.strip()!r}")
        if (band, point) in table:
            raise TableError(f"band {band} at {point} printed twice")
        table[(band, point)] = freq
    missing = [(b, p) for b in range(BANDS) for p in POINTS if (b, p) not in table]
    if missing:
        raise TableError(f"{len(missing)} tuning points missing, first {missing[0]}")
    extra = [key for key in table if key[0] >= BANDS]
    if extra:
        raise TableError(f"band {extra[0][0]} is outside 0 to {BANDS - 1}")

    # A band that does not start prints 0, and the deck counts it on its own line.
    counts = [STALLED.match(line.strip()) for line in text.splitlines() if line.startswith("stalled_bands")]
    if len(counts) != 1 or not counts[0]:
        raise TableError("no single readable stalled_bands line")
    try:
        count = float(counts[0].group(1))
    except ValueError:
        raise TableError(f"stalled_bands is not a number: {counts[0].group(1)!r}") from None
    if count != len(stalled(table)):
        raise TableError(f"stalled_bands = {counts[0].group(1)}, but the table has {len(stalled(table))} bands at 0")
    return table


def stalled(table):
    return sorted({band for (band, _), freq in table.items() if freq == 0})


def running(table):
    dead = set(stalled(table))
    bands = [band for band in range(BANDS) if band not in dead]
    if len(bands) < 2:
        raise TableError(f"only {len(bands)} bands start")
    return bands


def overlap(table, low_ghz=0.8, high_ghz=1.2):
    """Least overlap of each band and the next that starts, as a share of the smaller span, with the band found."""
    worst = None
    bands = running(table)
    for band, upper in zip(bands, bands[1:]):
        top = table[(band, "1p2")]
        bottom_next = table[(upper, "0p5")]
        span = min(top - table[(band, "0p5")],
                   table[(upper, "1p2")] - bottom_next)
        if span <= 0:
            raise TableError(f"band {band} or {upper} does not tune upward")
        # The pair counts when its shared edge region touches the required range.
        if max(top, bottom_next) < low_ghz or min(top, bottom_next) > high_ghz:
            continue
        share = 100.0 * (top - bottom_next) / span
        if worst is None or share < worst[0]:
            worst = (share, band)
    if worst is None:
        raise TableError(f"no band edge lies between {low_ghz} and {high_ghz} GHz")
    return worst


def largest_step(table, low_ghz=0.8, high_ghz=1.2):
    """Largest step between the preset frequencies of adjacent bands that start, in percent."""
    steps = []
    bands = running(table)
    for band, upper in zip(bands, bands[1:]):
        here, there = table[(band, "0p85")], table[(upper, "0p85")]
        if max(here, there) < low_ghz or min(here, there) > high_ghz:
            continue
        steps.append((100.0 * abs(there / here - 1.0), band))
    if not steps:
        raise TableError(f"no band centre lies between {low_ghz} and {high_ghz} GHz")
    return max(steps)


def tuning_slope(table, low_ghz=0.8, high_ghz=1.2):
    """Least and largest KVCO/f per volt, as ln(f2/f1) over each half of the window, with their bands."""
    halves = (("0p5", "0p85", 0.35), ("0p85", "1p2", 0.35))
    slopes = []
    for band in running(table):
        if table[(band, "1p2")] < low_ghz or table[(band, "0p5")] > high_ghz:
            continue
        for low, high, volts in halves:
            if table[(band, high)] <= table[(band, low)]:
                raise TableError(f"band {band} does not tune upward between {low} and {high}")
            slopes.append((math.log(table[(band, high)] / table[(band, low)]) / volts, band))
    if not slopes:
        raise TableError(f"no band lies between {low_ghz} and {high_ghz} GHz")
    return min(slopes), max(slopes)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("vco_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            table = parse_table(handle.read())
        share, band = overlap(table)
        step, step_band = largest_step(table)
        (slope_min, slope_min_band), (slope_max, slope_max_band) = tuning_slope(table)
    except (OSError, TableError) as error:
        print(f"vco_post: {error}", file=sys.stderr)
        return 1
    print(f"overlap_pct = {share:.3f}")
    print(f"overlap_band = {band}")
    print(f"step_max_pct = {step:.3f}")
    print(f"step_max_band = {step_band}")
    print(f"kvco_f_min_per_v = {slope_min:.4f}")
    print(f"kvco_f_min_band = {slope_min_band}")
    print(f"kvco_f_max_per_v = {slope_max:.4f}")
    print(f"kvco_f_max_band = {slope_max_band}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

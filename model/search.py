from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from model.blocks import BenchError
from model.mash import ratios as modulator_ratios

# SEQUENCER CONSTANTS (rtl/pll_ctrl.sv)
TRIAL_CYCLES = 64
FINAL_CYCLES = 256
TOP_BAND = 31
REACH_RESET = 16
COUNT_MASK = 0x3FF  # measured is 10 bits wide
N_RANGE = (8, 12)

# SWEEP
TARGETS_HZ = tuple(0.80e9 + 5e6 * k for k in range(81))
WINDOW_V = (0.5, 1.2)

# The modulator runs through the whole search from its restart in CLEAR. Its
# sequence is taken over more div cycles than the search lasts at any band,
# so every window that the search can place lies within it.
SEQUENCE_CYCLES = 4096


# DIVIDER SETTING
def divider_setting(target_hz, fref_hz):
    """FREQ as software writes it for a target: N and the 16-bit fraction."""
    ratio = target_hz / fref_hz
    n = int(np.floor(ratio))
    f = int(round((ratio - n) * 65536))
    if f == 65536:
        n, f = n + 1, 0
    if not N_RANGE[0] <= n <= N_RANGE[1]:
        raise BenchError(f"target {target_hz / 1e9:.4f} GHz needs N = {n}, outside {N_RANGE}")
    return n, f


@lru_cache(maxsize=256)
def div_edges(n, f):
    """Div edge positions from the modulator's restart, in oscillator periods."""
    return np.cumsum(modulator_ratios(n, f, SEQUENCE_CYCLES, restarts=(0,)))


# COUNTS
# The div edge count of a window depends on where the window falls against
# the div edges, which the search does not control. A window starting on an
# edge reads the most and one starting just past an edge the least, and every
# count between is read somewhere.
def count_readings(osc_hz, setting, cycles, fref_hz):
    """Every count that a window of cycles reference periods can read, rising."""
    edges = div_edges(*setting)
    length = cycles * osc_hz / fref_hz
    starts = edges[edges + length <= edges[-1]]
    if len(starts) == 0:
        raise BenchError(f"a window of {cycles} cycles at {osc_hz / 1e9:.4f} GHz is longer than the modulator record")
    first = np.arange(len(starts))
    most = np.searchsorted(edges, starts + length, side="left") - first
    least = np.searchsorted(edges, starts + length, side="right") - first - 1
    return range(int(least.min()), int(most.max()) + 1)


# DECISIONS (rtl/pll_ctrl.sv)
def measured(count):
    return count & COUNT_MASK


def keep_bit(count):
    return measured(count) <= TRIAL_CYCLES


def distance(count):
    value = measured(count)
    return value - FINAL_CYCLES if value > FINAL_CYCLES else FINAL_CYCLES - value


def out_of_reach(band, chosen_distance, reach):
    return band in (0, TOP_BAND) and chosen_distance > reach


@dataclass(frozen=True)
class Outcome:
    band: int
    distance: int
    cal_fail: bool


# SEARCH
def successive_bands(readings):
    """Bands that the five 64-cycle trials can leave, MSB first."""
    bands = {0b10000}
    for bit in range(4, -1, -1):
        following = set()
        for band in bands:
            for keep in {keep_bit(count) for count in readings(band, TRIAL_CYCLES)}:
                trial = band & ~(1 << bit) | int(keep) << bit
                if bit:
                    trial |= 1 << (bit - 1)
                following.add(trial)
        bands = following
    return bands


def final_choices(band, readings, reach):
    """Band b against b + 1 over 256 cycles, the nearer count kept and a tie keeping b."""
    choices = set()
    for count_low in readings(band, FINAL_CYCLES):
        distance_low = distance(count_low)
        if band == TOP_BAND:
            choices.add(Outcome(band, distance_low, out_of_reach(band, distance_low, reach)))
            continue
        for count_now in readings(band + 1, FINAL_CYCLES):
            distance_now = distance(count_now)
            if distance_now < distance_low:
                chosen, chosen_distance = band + 1, distance_now
            else:
                chosen, chosen_distance = band, distance_low
            choices.add(Outcome(chosen, chosen_distance, out_of_reach(chosen, chosen_distance, reach)))
    return choices


def preset_readings(volts, table, preset_v, target_hz, fref_hz):
    """Counts of each band with the oscillator held at the preset level."""
    check_table(volts, table, preset_v)
    setting = divider_setting(target_hz, fref_hz)
    preset_hz = {band: float(np.interp(preset_v, volts, table[band])) for band in range(TOP_BAND + 1)}

    def readings(band, cycles):
        return count_readings(preset_hz[band], setting, cycles, fref_hz)

    return readings


def band_search(volts, table, preset_v, target_hz, fref_hz, reach=REACH_RESET):
    """Every outcome that the search can reach for a target."""
    readings = preset_readings(volts, table, preset_v, target_hz, fref_hz)
    outcomes = set()
    for band in successive_bands(readings):
        outcomes |= final_choices(band, readings, reach)
    return outcomes


# CONTROL LEVEL
def control_level(volts, row, target_hz):
    """vctrl at which a band runs at the target, the end slopes carried on outside the table."""
    if target_hz < row[0]:
        return volts[0] + (target_hz - row[0]) * (volts[1] - volts[0]) / (row[1] - row[0])
    if target_hz > row[-1]:
        return volts[-1] + (target_hz - row[-1]) * (volts[-1] - volts[-2]) / (row[-1] - row[-2])
    return float(np.interp(target_hz, row, volts))


def margin_mv(vctrl):
    return 1e3 * min(vctrl - WINDOW_V[0], WINDOW_V[1] - vctrl)


# TABLE CHECK
def check_table(volts, table, preset_v):
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or len(volts) < 2 or not np.all(np.isfinite(volts)) or np.any(np.diff(volts) <= 0):
        raise BenchError(f"control levels {volts} do not rise")
    if sorted(table) != list(range(TOP_BAND + 1)):
        raise BenchError(f"tuning table holds bands {sorted(table)}, not 0 to {TOP_BAND}")
    for band, row in table.items():
        row = np.asarray(row, dtype=float)
        if row.shape != volts.shape or not np.all(np.isfinite(row)) or np.any(row <= 0) or np.any(np.diff(row) <= 0):
            raise BenchError(f"band {band}: tuning row {row} does not rise over {volts}")
    if not (np.isfinite(preset_v) and volts[0] <= preset_v <= volts[-1]):
        raise BenchError(f"preset level {preset_v} V lies outside the table's {volts[0]} to {volts[-1]} V")


# SWEEP
@dataclass
class TargetResult:
    target_hz: float
    bands: tuple      # every band the search can choose
    band: int         # the worst of them
    vctrl: float
    margin_mv: float
    reaches: bool     # the target lies within the band's table
    cal_fail: bool

    @property
    def miss(self):
        return self.cal_fail or not self.reaches or self.margin_mv < 0


def judge(volts, table, target_hz, outcome, bands=()):
    row = np.asarray(table[outcome.band], dtype=float)
    vctrl = control_level(volts, row, target_hz)
    return TargetResult(target_hz, bands, outcome.band, vctrl, margin_mv(vctrl),
                        bool(row[0] <= target_hz <= row[-1]), outcome.cal_fail)


def worst(results):
    """A miss first, then the least margin."""
    return min(results, key=lambda result: (not result.miss, result.margin_mv))


def sweep(volts, table, preset_v, fref_hz, targets_hz=TARGETS_HZ, reach=REACH_RESET):
    volts = np.asarray(volts, dtype=float)
    results = []
    for target in targets_hz:
        outcomes = band_search(volts, table, preset_v, target, fref_hz, reach)
        bands = tuple(sorted({outcome.band for outcome in outcomes}))
        results.append(worst([judge(volts, table, target, outcome, bands) for outcome in outcomes]))
    return results


def sweep_lines(results):
    if not results:
        raise BenchError("the band search sweep holds no targets")
    low = worst(results)
    return [
        f"band_search_misses = {sum(result.miss for result in results)}",
        f"band_search_margin_mv = {min(result.margin_mv for result in results):.1f}",
        f"band_search_worst_ghz = {low.target_hz / 1e9:.4f}",
    ]


def sweep_table(results):
    lines = ["target_ghz bands band vctrl_v margin_mv reaches cal_fail"]
    for result in results:
        bands = ",".join(map(str, result.bands))
        lines.append(f"{result.target_hz / 1e9:.4f} {bands} {result.band} {result.vctrl:.4f} {result.margin_mv:.1f} "
                     f"{int(result.reaches)} {int(result.cal_fail)}")
    return "\n".join(lines) + "\n"

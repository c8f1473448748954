import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import search  # noqa: E402
from model.blocks import BenchError  # noqa: E402

FREF = 100e6
VOLTS = np.array([0.5, 0.675, 0.85, 1.025, 1.2])
PRESET = 0.85


# Band b runs at 1.05^(b - 16) GHz at the preset and moves by 0.2 of that per volt.
def table(scale=1.0):
    return {band: scale * 1e9 * 1.05 ** (band - 16) * (1 + 0.2 * (VOLTS - PRESET)) for band in range(32)}


def outcomes(target_hz, rows=None, reach=search.REACH_RESET):
    return search.band_search(VOLTS, rows or table(), PRESET, target_hz, FREF, reach)


def fixed(counts):
    return lambda band, cycles: range(counts[band, cycles], counts[band, cycles] + 1)


# COUNTS
def test_integer_ratio_reads_floor_or_ceiling():
    assert list(search.count_readings(1.0e9, (10, 0), 64, FREF)) == [64]
    assert list(search.count_readings(1.05e9, (10, 0), 64, FREF)) == [67, 68]
    assert list(search.count_readings(1.05e9, (10, 0), 256, FREF)) == [268, 269]


def test_fractional_ratio_spans_the_true_count():
    setting = search.divider_setting(0.98e9, FREF)
    assert setting == (9, 52429)
    true = 256 * 1.0e9 / 0.98e9
    readings = search.count_readings(1.0e9, setting, 256, FREF)
    assert readings[0] <= true <= readings[-1]
    assert len(readings) <= 3


# DECISIONS
def test_bit_kept_at_64_and_dropped_at_65():
    assert search.keep_bit(64) and not search.keep_bit(65)


def test_tie_keeps_the_lower_band():
    choice = search.final_choices(10, fixed({(10, 256): 250, (11, 256): 262}), 16)
    assert choice == {search.Outcome(10, 6, False)}
    choice = search.final_choices(10, fixed({(10, 256): 250, (11, 256): 261}), 16)
    assert choice == {search.Outcome(11, 5, False)}


# SEARCH ON A KNOWN TABLE
def test_target_near_a_band():
    assert {outcome.band for outcome in outcomes(0.95e9)} == {15}
    result = search.sweep(VOLTS, table(), PRESET, FREF, [0.95e9])[0]
    assert result.vctrl == pytest.approx(PRESET + (0.95 / (1 / 1.05) - 1) / 0.2, abs=1e-9)
    assert result.margin_mv == pytest.approx(1e3 * (result.vctrl - 0.5), abs=1e-6)


# Band 16 counts 261.2 and band 15 counts 248.8, so the final pair must move up.
def test_target_between_bands_takes_the_upper():
    readings = search.preset_readings(VOLTS, table(), PRESET, 0.98e9, FREF)
    assert search.successive_bands(readings) == {15}
    assert {outcome.band for outcome in outcomes(0.98e9)} == {16}
    result = search.sweep(VOLTS, table(), PRESET, FREF, [0.98e9])[0]
    assert result.vctrl == pytest.approx(0.75, abs=1e-9)
    assert result.margin_mv == pytest.approx(250.0, abs=1e-6)
    assert not result.miss


def test_target_beyond_band_31_fails():
    rows = table(1.08e9 / (1e9 * 1.05 ** 15))
    found = outcomes(1.2e9, rows)
    assert {outcome.band for outcome in found} == {31}
    assert all(outcome.cal_fail and outcome.distance > 16 for outcome in found)
    result = search.sweep(VOLTS, rows, PRESET, FREF, [1.2e9])[0]
    assert result.cal_fail and result.miss


def test_reach_threshold_at_band_31():
    rows = table(0.95 * 1.2e9 / (1e9 * 1.05 ** 15))
    assert not any(outcome.cal_fail for outcome in outcomes(1.2e9, rows))
    assert all(outcome.cal_fail for outcome in outcomes(1.2e9, rows, reach=8))


def test_target_below_band_0_fails():
    rows = table(0.88e9 / (1e9 * 1.05 ** -16))
    found = outcomes(0.8e9, rows)
    assert {outcome.band for outcome in found} == {0}
    assert all(outcome.cal_fail for outcome in found)


# WORST PICKS
def test_worst_target_in_either_order():
    for targets in ([0.95e9, 0.98e9], [0.98e9, 0.95e9]):
        results = search.sweep(VOLTS, table(), PRESET, FREF, targets)
        assert search.worst(results).target_hz == 0.98e9
        lines = search.sweep_lines(results)
        assert lines == ["band_search_misses = 0", "band_search_margin_mv = 250.0", "band_search_worst_ghz = 0.9800"]


def test_table_in_either_band_order():
    rows = table()
    backwards = {band: rows[band] for band in reversed(range(32))}
    forward = search.sweep(VOLTS, rows, PRESET, FREF, search.TARGETS_HZ[::8])
    reverse = search.sweep(VOLTS, backwards, PRESET, FREF, search.TARGETS_HZ[::8])
    assert [(r.band, r.margin_mv) for r in forward] == [(r.band, r.margin_mv) for r in reverse]


def test_a_miss_ranks_before_a_lower_margin():
    passing = search.TargetResult(1.0e9, (20,), 20, 1.1, 100.0, True, False)
    failing = search.TargetResult(1.1e9, (31,), 31, 0.85, 350.0, True, True)
    for pair in ([passing, failing], [failing, passing]):
        assert search.worst(pair) is failing
    lower = search.TargetResult(0.9e9, (12,), 12, 1.15, 50.0, True, False)
    for pair in ([passing, lower], [lower, passing]):
        assert search.worst(pair) is lower


# BAD TABLES
@pytest.mark.parametrize("garble", ["missing", "nan", "falling", "short"])
def test_garbled_table_raises(garble):
    rows = table()
    if garble == "missing":
        del rows[7]
    elif garble == "nan":
        rows[7] = rows[7].copy()
        rows[7][2] = np.nan
    elif garble == "falling":
        rows[7] = rows[7][::-1].copy()
    else:
        rows[7] = rows[7][:4]
    with pytest.raises(BenchError):
        search.sweep(VOLTS, rows, PRESET, FREF, [1.0e9])


def test_preset_outside_the_table_raises():
    with pytest.raises(BenchError):
        search.band_search(VOLTS, table(), 1.3, 1.0e9, FREF)


def test_target_outside_the_divider_range_raises():
    with pytest.raises(BenchError):
        outcomes(1.35e9)


def test_empty_sweep_raises():
    with pytest.raises(BenchError):
        search.sweep_lines([])

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.lockmeas import MeasurementError, count_errors, measure, rising_edges
from model.mash import ratios as modulator_ratios

ROOT = Path(__file__).resolve().parents[1]

REF_PERIOD = 10e-9
N = 8
FRAC_WORD = 6554
FRAC = FRAC_WORD / 65536
VCO_PERIOD = REF_PERIOD / (N + FRAC)
VDD = 1.8
EDGE = 60e-12
FIRST_REF = 20e-9
CYCLES = 300
BLEED = 2e-9
START_ERROR = 2e-9


# SYNTHETIC LOOP

def build_loop(phase, cycles=CYCLES, bleed=BLEED):
    ratios = np.array(modulator_ratios(N, FRAC_WORD, cycles + 1))
    vco_index = np.concatenate(([0], np.cumsum(ratios[:-1])))
    vco = FIRST_REF + bleed + VCO_PERIOD * np.arange(vco_index[-1] + 1)
    vco = vco + phase(vco - FIRST_REF)
    ref = FIRST_REF + REF_PERIOD * np.arange(cycles + 1)
    return ref, vco[vco_index], ratios


def settling(initial, tau):
    return lambda time: initial * np.exp(-time / tau)


def pulse_train(rises, high):
    corners = np.column_stack([rises - EDGE / 2, rises + EDGE / 2, rises + high - EDGE / 2, rises + high + EDGE / 2])
    return corners.ravel(), np.tile([0.0, VDD, VDD, 0.0], len(rises))


def write_wrdata(path, ref, div):
    ref_time, ref_volts = pulse_train(ref, REF_PERIOD / 2)
    div_time, div_volts = pulse_train(div, 2 * VCO_PERIOD)
    stop = max(ref[-1], div[-1]) + 5e-9
    grid = np.concatenate([ref_time, div_time, np.arange(0.0, stop, 1e-9)])
    grid = np.unique(np.round(grid[(grid >= 0) & (grid <= stop)], 14))
    columns = [grid, np.interp(grid, ref_time, ref_volts, left=0.0, right=0.0),
               grid, np.interp(grid, div_time, div_volts, left=0.0, right=0.0)]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e")


def write_record(path, div, ratios, shift=0.0):
    # the digital side sees div up to a time step late
    late = np.random.default_rng(7).uniform(0.0, 0.3e-9, len(div))
    lines = [f"{time:.9e} {ratio}" for time, ratio in zip(div + late + shift, ratios)]
    path.write_text("\n".join(lines) + "\n")


def run_files(tmp_path, ref, div, ratios, **options):
    wrdata = tmp_path / "lock.txt"
    record = tmp_path / "ratio.txt"
    write_wrdata(wrdata, ref, div)
    write_record(record, div, ratios)
    return wrdata, record, measure(wrdata, record, N, FRAC, VDD, **options)


def tail_tau(share, last, earlier):
    low, high = 0.1e-6, 100e-6
    for _ in range(200):
        tau = np.sqrt(low * high)
        reading = (np.exp(-earlier / tau) - np.exp(-last / tau)) / (1 - np.exp(-last / tau))
        low, high = (tau, high) if reading < share else (low, tau)
    return tau


# EDGES

def test_rising_edge_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    volts = np.array([0.0, 0.4, 1.4, 1.8, 0.2, 1.6, 1.8])
    edges = rising_edges(time, volts, 0.9)
    assert edges == pytest.approx([1.5, 4.0 + 0.7 / 1.4], abs=1e-12)


# RESIDUAL

def test_settled_loop_with_modulator_wander(tmp_path):
    ref, div, ratios = build_loop(settling(START_ERROR, 0.3e-6))
    raw = (div - ref)[-50:]
    assert np.ptp(raw) > 0.8 * VCO_PERIOD

    _, _, figures = run_files(tmp_path, ref, div, ratios)
    assert figures["residual_pct"] < 1.0
    assert figures["initial_error_s"] == pytest.approx(START_ERROR, rel=0.02)

    # corrected error is the bleed offset plus the VCO phase alone
    grid = FIRST_REF + BLEED + VCO_PERIOD * np.concatenate(([0], np.cumsum(ratios[:-1])))
    assert np.max(np.abs(figures["error_s"] - (BLEED + div - grid))) < 1e-12
    assert figures["slips"] == 0
    assert figures["missing_slips"] == 0
    assert figures["extra_slips"] == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_known_tail_reads_ten_percent(tmp_path, sign):
    last = (CYCLES - 4.5) * REF_PERIOD
    tau = tail_tau(0.10, last, last - 0.5e-6)
    ref, div, ratios = build_loop(settling(sign * START_ERROR, tau), bleed=sign * BLEED)
    _, _, figures = run_files(tmp_path, ref, div, ratios)
    assert figures["residual_pct"] == pytest.approx(10.0, abs=1.0)
    assert figures["slips"] == 0


def test_negated_modulator_sign_fails(tmp_path):
    ref, div, ratios = build_loop(settling(START_ERROR, 0.3e-6))
    wrdata = tmp_path / "lock.txt"
    record = tmp_path / "ratio.txt"
    write_wrdata(wrdata, ref, div)
    write_record(record, div, 2 * N - ratios)
    assert measure(wrdata, record, N, FRAC, VDD)["residual_pct"] > 5.0


def test_swapped_ref_and_div_detected(tmp_path):
    ref, div, ratios = build_loop(settling(START_ERROR, 0.3e-6))
    wrdata, record, _ = run_files(tmp_path, ref, div, ratios)
    with pytest.raises(MeasurementError):
        measure(wrdata, record, N, FRAC, VDD, ref_vector=1, div_vector=0)


def test_flat_error_refused(tmp_path):
    ref, div, ratios = build_loop(lambda time: 0.0 * time)
    with pytest.raises(MeasurementError, match="too small"):
        run_files(tmp_path, ref, div, ratios)


# SLIPS

def test_missing_div_edge_is_one_slip(tmp_path):
    ref, div, ratios = build_loop(settling(START_ERROR, 0.3e-6))
    _, _, figures = run_files(tmp_path, ref, np.delete(div, 150), np.delete(ratios, 150))
    assert (figures["missing_slips"], figures["extra_slips"], figures["slips"]) == (1, 0, 1)


def test_extra_div_edge_is_one_slip(tmp_path):
    ref, div, ratios = build_loop(settling(START_ERROR, 0.3e-6))
    div = np.insert(div, 151, ref[150] + 6.5e-9)
    ratios = np.insert(ratios, 151, N)
    _, _, figures = run_files(tmp_path, ref, div, ratios)
    assert (figures["missing_slips"], figures["extra_slips"], figures["slips"]) == (0, 1, 1)


# BAD INPUT

@pytest.fixture
def good_files(tmp_path):
    ref, div, ratios = build_loop(settling(START_ERROR, 0.3e-6))
    wrdata, record, _ = run_files(tmp_path, ref, div, ratios)
    return wrdata, record, div, ratios


def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def test_names_line_accepted(tmp_path, good_files):
    wrdata, record, div, _ = good_files
    named = tmp_path / "named.txt"
    named.write_text("time v(ref) time v(div)\n" + wrdata.read_text())
    assert measure(named, record, N, FRAC, VDD)["residual_pct"] == measure(wrdata, record, N, FRAC, VDD)["residual_pct"]


@pytest.mark.parametrize("which", ["wrdata", "record"])
def test_missing_file_raises(tmp_path, good_files, which):
    wrdata, record, _, _ = good_files
    if which == "wrdata":
        wrdata = tmp_path / "absent.txt"
    else:
        record = tmp_path / "absent.txt"
    with pytest.raises(MeasurementError):
        measure(wrdata, record, N, FRAC, VDD)


@pytest.mark.parametrize("text", ["1.0e-7 abc 1.0e-7 0.0", "1.0e-7 0.0 1.0e-7", "1.0e-7 nan 1.0e-7 0.0"])
def test_garbled_wrdata_raises(good_files, text):
    wrdata, record, _, _ = good_files
    replace_line(wrdata, 100, text)
    with pytest.raises(MeasurementError):
        measure(wrdata, record, N, FRAC, VDD)


def test_time_backwards_raises(good_files):
    wrdata, record, _, _ = good_files
    lines = wrdata.read_text().splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    wrdata.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="backwards"):
        measure(wrdata, record, N, FRAC, VDD)


def test_single_vector_raises(tmp_path, good_files):
    wrdata, record, _, _ = good_files
    single = tmp_path / "single.txt"
    single.write_text("\n".join(" ".join(line.split()[:2]) for line in wrdata.read_text().splitlines()) + "\n")
    with pytest.raises(MeasurementError, match="vector 1"):
        measure(single, record, N, FRAC, VDD)


@pytest.mark.parametrize("text", ["3.0e-8 eight", "3.0e-8", "3.0e-8 8.5", "3.0e-8 8 1"])
def test_garbled_record_raises(good_files, text):
    wrdata, record, _, _ = good_files
    replace_line(record, 50, text)
    with pytest.raises(MeasurementError):
        measure(wrdata, record, N, FRAC, VDD)


@pytest.mark.parametrize("ratio", [3, 16])
def test_ratio_out_of_range_raises(good_files, ratio):
    wrdata, record, div, _ = good_files
    replace_line(record, 50, f"{div[50]:.9e} {ratio}")
    with pytest.raises(MeasurementError, match="outside"):
        measure(wrdata, record, N, FRAC, VDD)


def test_record_half_period_late_raises(good_files):
    wrdata, record, div, ratios = good_files
    write_record(record, div, ratios, shift=REF_PERIOD / 2)
    with pytest.raises(MeasurementError, match="nearest div edge"):
        measure(wrdata, record, N, FRAC, VDD)


def test_short_record_raises(good_files):
    wrdata, record, div, ratios = good_files
    write_record(record, div[:200], ratios[:200])
    with pytest.raises(MeasurementError, match="no ratio"):
        measure(wrdata, record, N, FRAC, VDD)


def test_short_run_raises(tmp_path):
    ref, div, ratios = build_loop(settling(START_ERROR, 0.3e-6), cycles=40)
    with pytest.raises(MeasurementError, match="too few"):
        run_files(tmp_path, ref, div, ratios)


# COMMAND LINE

def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "model.lockmeas", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_command_prints_figures(good_files):
    wrdata, record, _, _ = good_files
    result = run_command(wrdata, record, "--n", N, "--frac", f"{FRAC_WORD}/65536")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"residual_pct", "slips", "initial_error_ns"}
    assert float(figures["residual_pct"]) < 1.0
    assert int(figures["slips"]) == 0
    assert float(figures["initial_error_ns"]) == pytest.approx(2.0, rel=0.02)


def test_command_fails_on_error(tmp_path, good_files):
    _, record, _, _ = good_files
    result = run_command(tmp_path / "absent.txt", record, "--n", N, "--frac", FRAC)
    assert result.returncode != 0
    assert "residual_pct" not in result.stdout


# CYCLE COUNTS
def count_case():
    vco = np.arange(200) * 1.25e-9
    sequence = np.array([8, 7, 9, 8, 8, 7, 9, 8])
    starts = np.concatenate(([3], 3 + np.cumsum(sequence)))
    div = vco[starts] + 0.4e-9
    return vco, div, np.append(sequence, 8)


def test_counts_match_record():
    vco, div, ratios = count_case()
    assert count_errors(vco, div, ratios) == 0


def test_wrong_cycle_counted():
    vco, div, ratios = count_case()
    ratios[2] = 8
    assert count_errors(vco, div, ratios) == 1


def test_record_one_cycle_late_counted():
    vco, div, ratios = count_case()
    assert count_errors(vco, div, np.roll(ratios, 1)) >= 4


def test_unrecorded_cycle_raises():
    vco, div, ratios = count_case()
    ratios[1] = 0
    with pytest.raises(MeasurementError):
        count_errors(vco, div, ratios)


def test_oscillator_edges_short_raises():
    vco, div, ratios = count_case()
    with pytest.raises(MeasurementError):
        count_errors(vco[:40], div, ratios)

import numpy as np
import pytest

from model.lockmeas import (MeasurementError, count_errors, count_slips, fit_model, measure, residual, rising_edges,
                            smoothed, step_comparison)
from model.mash import ratios as modulator_ratios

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
APPLIED = 2e-9


# SYNTHETIC LOOP
# A sampled type-II loop, proportional and integral on the lag, whose step
# undershoots by 13 % at cycle 23 as the loop under test does.
PROPORTIONAL = 0.16
INTEGRAL = 0.006


def displacement_of(ratios):
    return VCO_PERIOD * np.concatenate(([0.0], np.cumsum(np.asarray(ratios) - N - FRAC)))


def loop_response(ratios, gain=1.0):
    """Phase error of the sampled loop started in lock and driven by the modulator's displacement."""
    displacement = displacement_of(ratios)
    x, total, error = 0.0, 0.0, []
    for shift in displacement:
        error.append(x)
        total += x + shift
        x -= gain * (PROPORTIONAL * (x + shift) + INTEGRAL * total)
    return np.array(error)


def response_at(gain):
    return lambda ratios: loop_response(ratios, gain)


def no_response(ratios):
    return np.zeros(len(ratios) + 1)


def build_loop(phase, cycles=CYCLES, bleed=BLEED, dither_gain=None):
    """Edges of a loop whose phase error is bleed + phase(t), plus its response to the modulator at dither_gain."""
    ratios = np.array(modulator_ratios(N, FRAC_WORD, cycles + 1))
    vco_index = np.concatenate(([0], np.cumsum(ratios[:-1])))
    vco = FIRST_REF + bleed + VCO_PERIOD * np.arange(vco_index[-1] + 1)
    vco = vco + phase(vco - FIRST_REF)
    ref = FIRST_REF + REF_PERIOD * np.arange(cycles + 1)
    div = vco[vco_index]
    if dither_gain is not None:
        div = div + loop_response(ratios[:-1], dither_gain)
    return ref, div, ratios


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


def run_files(tmp_path, ref, div, ratios, response=no_response, **options):
    wrdata = tmp_path / "lock.txt"
    record = tmp_path / "ratio.txt"
    write_wrdata(wrdata, ref, div)
    write_record(record, div, ratios)
    return wrdata, record, measure(wrdata, record, N, FRAC, VDD, APPLIED, response, **options)


def ringing(amplitude, hertz, phase):
    return lambda time: amplitude * np.sin(2 * np.pi * hertz * time + phase)


# EDGES

def test_rising_edge_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    volts = np.array([0.0, 0.4, 1.4, 1.8, 0.2, 1.6, 1.8])
    edges = rising_edges(time, volts, 0.9)
    assert edges == pytest.approx([1.5, 4.0 + 0.7 / 1.4], abs=1e-12)


# RESIDUAL

def test_settled_dithered_loop(tmp_path):
    ref, div, ratios = build_loop(settling(START_ERROR, 0.3e-6), dither_gain=1.0)
    raw = (div - ref)[-50:]
    assert np.ptp(raw) > 0.8 * VCO_PERIOD

    # the model's response to the ratio record is a tenth off in gain
    _, _, figures = run_files(tmp_path, ref, div, ratios, response=response_at(1.1))
    assert figures["residual_pct"] < 1.0
    dither = loop_response(ratios[:-1])
    assert figures["initial_error_s"] == pytest.approx(START_ERROR - dither[-50:].mean(), rel=0.02)
    assert figures["applied_error_s"] == APPLIED
    assert figures["slips"] == 0
    assert figures["missing_slips"] == 0
    assert figures["extra_slips"] == 0


def test_dither_left_in_reads_above_one_percent(tmp_path):
    ref, div, ratios = build_loop(settling(START_ERROR, 0.3e-6), dither_gain=1.0)
    _, _, figures = run_files(tmp_path, ref, div, ratios, response=no_response)
    assert figures["residual_pct"] > 2.0


def test_response_of_wrong_sign_reads_above_one_percent(tmp_path):
    ref, div, ratios = build_loop(settling(START_ERROR, 0.3e-6), dither_gain=1.0)
    _, _, figures = run_files(tmp_path, ref, div, ratios, response=lambda ratios: -loop_response(ratios))
    assert figures["residual_pct"] > 4.0


def test_phase_error_is_lag_less_displacement(tmp_path):
    ref, div, ratios = build_loop(settling(START_ERROR, 0.3e-6))
    _, _, figures = run_files(tmp_path, ref, div, ratios)
    assert figures["residual_pct"] < 1.0
    assert figures["final_error_s"] == pytest.approx(BLEED, abs=1e-12)

    # the lag that the phase detector sees carries the displacement's own mean
    displacement = displacement_of(ratios[:-1])
    assert figures["final_lag_s"] == pytest.approx(BLEED + displacement[-50:].mean(), abs=2e-12)

    # corrected error is the bleed offset plus the VCO phase alone
    grid = FIRST_REF + BLEED + VCO_PERIOD * np.concatenate(([0], np.cumsum(ratios[:-1])))
    assert np.max(np.abs(figures["error_s"] - (BLEED + div - grid))) < 1e-12
    assert np.array_equal(figures["response_s"], np.zeros(len(ratios)))


@pytest.mark.parametrize("hertz", [2e6, 5e6, 10e6])
@pytest.mark.parametrize("phase", np.linspace(0, 2 * np.pi, 4, endpoint=False))
def test_sustained_ringing_fails(tmp_path, hertz, phase):
    decay, ring = settling(START_ERROR, 0.3e-6), ringing(0.5e-9, hertz, phase)
    ref, div, ratios = build_loop(lambda time: decay(time) + ring(time), dither_gain=1.0)
    _, _, figures = run_files(tmp_path, ref, div, ratios, response=response_at(1.0))
    assert figures["residual_pct"] > 15.0


@pytest.mark.parametrize("sign", [1, -1])
def test_known_drift_reads_ten_percent(tmp_path, sign):
    # 200 ps over the 49 cycles between the first and last error of the final 0.5 us
    slope = 0.2e-9 / (49 * REF_PERIOD)
    ref, div, ratios = build_loop(lambda time: sign * (START_ERROR - slope * time), bleed=sign * BLEED)
    wrdata, record = tmp_path / "lock.txt", tmp_path / "ratio.txt"
    write_wrdata(wrdata, ref, div)
    write_record(record, div, ratios)
    figures = measure(wrdata, record, N, FRAC, VDD, APPLIED if sign > 0 else -APPLIED, no_response)
    assert figures["residual_pct"] == pytest.approx(10.0, abs=0.1)
    assert figures["slips"] == 0


def test_smoother_has_no_null():
    cycles = np.arange(400)
    for hertz in np.arange(1e6, 50e6, 0.5e6):
        wave = np.cos(2 * np.pi * hertz * REF_PERIOD * cycles)
        assert np.ptp(smoothed(wave)[-50:]) > 0.05


def test_smoother_passes_a_level():
    assert smoothed(np.full(30, 2e-9)) == pytest.approx(np.full(30, 2e-9))


@pytest.mark.parametrize("response", [np.zeros(100), np.append(np.zeros(100), np.nan)])
def test_unfit_response_raises(response):
    with pytest.raises(MeasurementError):
        residual(np.zeros(101), response, 50, APPLIED)


def test_undershoot_and_tail(tmp_path):
    # critically damped step with a known 13.5 % undershoot at t = 2 tau
    tau = 0.2e-6
    ref, div, ratios = build_loop(lambda time: START_ERROR * (1 - time / tau) * np.exp(-time / tau))
    _, _, figures = run_files(tmp_path, ref, div, ratios)
    assert figures["undershoot_pct"] == pytest.approx(100 * np.exp(-2), abs=0.3)
    assert figures["undershoot_s"] == pytest.approx(2 * tau, abs=1.5 * REF_PERIOD)
    assert 0.3e-6 < figures["tail_s"] < 0.8e-6


def test_negated_modulator_sign_fails(tmp_path):
    ref, div, ratios = build_loop(settling(START_ERROR, 0.3e-6))
    wrdata = tmp_path / "lock.txt"
    record = tmp_path / "ratio.txt"
    write_wrdata(wrdata, ref, div)
    write_record(record, div, 2 * N - ratios)
    with pytest.raises(MeasurementError, match="start error"):
        measure(wrdata, record, N, FRAC, VDD, APPLIED, no_response)


def test_swapped_ref_and_div_detected(tmp_path):
    ref, div, ratios = build_loop(settling(START_ERROR, 0.3e-6))
    wrdata, record, _ = run_files(tmp_path, ref, div, ratios)
    with pytest.raises(MeasurementError):
        measure(wrdata, record, N, FRAC, VDD, APPLIED, no_response, ref_vector=1, div_vector=0)


# START ERROR

def test_start_error_short_of_applied_reported(tmp_path):
    ref, div, ratios = build_loop(settling(0.7 * APPLIED, 0.3e-6))
    _, _, figures = run_files(tmp_path, ref, div, ratios)
    assert figures["initial_error_s"] == pytest.approx(0.7 * APPLIED, rel=0.02)
    assert figures["applied_error_s"] == APPLIED
    assert figures["residual_pct"] < 1.0


@pytest.mark.parametrize("start", [0.0, 0.3 * APPLIED, -APPLIED, 1.8 * APPLIED])
def test_start_error_far_from_applied_refused(tmp_path, start):
    ref, div, ratios = build_loop(settling(start, 0.3e-6))
    with pytest.raises(MeasurementError, match="start error"):
        run_files(tmp_path, ref, div, ratios)


# SLIPS

def test_missing_div_edge_is_one_slip():
    ref, div, _ = build_loop(settling(START_ERROR, 0.3e-6))
    assert count_slips(ref, np.delete(div, 150)) == (1, 0)
    assert count_slips(ref, div) == (0, 0)


def test_extra_div_edge_is_one_slip():
    ref, div, _ = build_loop(settling(START_ERROR, 0.3e-6))
    assert count_slips(ref, np.insert(div, 151, ref[150] + 6.5e-9)) == (0, 1)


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
    assert measure(named, record, N, FRAC, VDD, APPLIED, no_response)["residual_pct"] == measure(wrdata, record, N, FRAC, VDD, APPLIED, no_response)["residual_pct"]


@pytest.mark.parametrize("which", ["wrdata", "record"])
def test_missing_file_raises(tmp_path, good_files, which):
    wrdata, record, _, _ = good_files
    if which == "wrdata":
        wrdata = tmp_path / "absent.txt"
    else:
        record = tmp_path / "absent.txt"
    with pytest.raises(MeasurementError):
        measure(wrdata, record, N, FRAC, VDD, APPLIED, no_response)


@pytest.mark.parametrize("text", ["1.0e-7 abc 1.0e-7 0.0", "1.0e-7 0.0 1.0e-7", "1.0e-7 nan 1.0e-7 0.0"])
def test_garbled_wrdata_raises(good_files, text):
    wrdata, record, _, _ = good_files
    replace_line(wrdata, 100, text)
    with pytest.raises(MeasurementError):
        measure(wrdata, record, N, FRAC, VDD, APPLIED, no_response)


def test_time_backwards_raises(good_files):
    wrdata, record, _, _ = good_files
    lines = wrdata.read_text().splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    wrdata.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="backwards"):
        measure(wrdata, record, N, FRAC, VDD, APPLIED, no_response)


def test_single_vector_raises(tmp_path, good_files):
    wrdata, record, _, _ = good_files
    single = tmp_path / "single.txt"
    single.write_text("\n".join(" ".join(line.split()[:2]) for line in wrdata.read_text().splitlines()) + "\n")
    with pytest.raises(MeasurementError, match="vector 1"):
        measure(single, record, N, FRAC, VDD, APPLIED, no_response)


@pytest.mark.parametrize("text", ["3.0e-8 eight", "3.0e-8", "3.0e-8 8.5", "3.0e-8 8 1"])
def test_garbled_record_raises(good_files, text):
    wrdata, record, _, _ = good_files
    replace_line(record, 50, text)
    with pytest.raises(MeasurementError):
        measure(wrdata, record, N, FRAC, VDD, APPLIED, no_response)


@pytest.mark.parametrize("ratio", [3, 16])
def test_ratio_out_of_range_raises(good_files, ratio):
    wrdata, record, div, _ = good_files
    replace_line(record, 50, f"{div[50]:.9e} {ratio}")
    with pytest.raises(MeasurementError, match="outside"):
        measure(wrdata, record, N, FRAC, VDD, APPLIED, no_response)


def test_record_half_period_late_raises(good_files):
    wrdata, record, div, ratios = good_files
    write_record(record, div, ratios, shift=REF_PERIOD / 2)
    with pytest.raises(MeasurementError, match="nearest div edge"):
        measure(wrdata, record, N, FRAC, VDD, APPLIED, no_response)


def test_short_record_raises(good_files):
    wrdata, record, div, ratios = good_files
    write_record(record, div[:200], ratios[:200])
    with pytest.raises(MeasurementError, match="no ratio"):
        measure(wrdata, record, N, FRAC, VDD, APPLIED, no_response)


def test_short_run_raises(tmp_path):
    ref, div, ratios = build_loop(settling(START_ERROR, 0.3e-6), cycles=40)
    with pytest.raises(MeasurementError, match="too few"):
        run_files(tmp_path, ref, div, ratios)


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


# MODEL AGAINST TRANSISTORS

def step_lag(share, cycles=41):
    time = REF_PERIOD * np.arange(cycles)
    return BLEED + START_ERROR * (1 - share * (1 - np.exp(-time / 0.15e-6)))


def test_same_trajectory_agrees():
    lag = step_lag(1.0)
    figures = step_comparison(lag, lag, APPLIED)
    assert figures["ratio"] == pytest.approx(1.0)
    assert figures["error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_half_correction_in_both_orders():
    full, half = step_lag(1.0), step_lag(0.5)
    assert step_comparison(half, full, APPLIED)["ratio"] == pytest.approx(0.5)
    assert step_comparison(full, half, APPLIED)["ratio"] == pytest.approx(2.0)


def test_offset_trajectory_reads_its_share():
    lag = step_lag(1.0)
    assert step_comparison(lag + 0.2e-9, lag, APPLIED)["error_pct"] == pytest.approx(10.0)
    assert step_comparison(lag - 0.2e-9, lag, APPLIED)["error_pct"] == pytest.approx(10.0)


def test_open_loop_reads_near_zero():
    figures = step_comparison(step_lag(0.0), step_lag(1.0), APPLIED)
    assert abs(figures["ratio"]) < 0.05
    assert figures["error_pct"] > 20.0


@pytest.mark.parametrize("measured, modelled", [
    (step_lag(1.0, 40), step_lag(1.0)),
    (np.append(step_lag(1.0)[:-1], np.nan), step_lag(1.0)),
    (step_lag(1.0), step_lag(0.0)),
    (step_lag(1.0, 1), step_lag(1.0, 1)),
])
def test_unfit_trajectories_raise(measured, modelled):
    with pytest.raises(MeasurementError):
        step_comparison(measured, modelled, APPLIED)


# GAIN AND DELAY FIT

def step_response(gain, step, count, delay=0):
    """The sampled loop's phase error after a step, delay cycles late, settled at zero."""
    x, total, error = step, 0.0, [step] * delay
    while len(error) < count:
        error.append(x)
        total += x
        x -= gain * (PROPORTIONAL * x + INTEGRAL * total)
    return np.array(error)


def model(gain, step, count):
    return step_response(gain, step, count)


@pytest.mark.parametrize("true_gain", [2.0, 0.5])
def test_wrong_gain_fails(true_gain):
    figures = fit_model(step_response(true_gain, START_ERROR, 26), 0.0, model, APPLIED)
    assert figures["gain"] == pytest.approx(true_gain, rel=0.01)
    assert figures["error_pct"] > 20.0


def test_tenth_more_gain_passes():
    figures = fit_model(step_response(1.1, START_ERROR, 26), 0.0, model, APPLIED)
    assert figures["gain"] == pytest.approx(1.1, rel=0.01)
    assert figures["rest_pct"] < 0.5
    assert 9.0 < figures["error_pct"] < 11.0


def test_same_loop_reads_near_zero():
    figures = fit_model(step_response(1.0, START_ERROR, 26), 0.0, model, APPLIED)
    assert figures["gain"] == pytest.approx(1.0, rel=1e-3)
    assert figures["delay_cycles"] == pytest.approx(0.0, abs=0.02)
    assert figures["error_pct"] < 0.2


@pytest.mark.parametrize("settled", [0.2e-9, -0.2e-9, 1.0e-9])
def test_settled_lag_offset_does_not_move_the_figure(settled):
    measured = step_response(1.3, START_ERROR, 26)
    alone = fit_model(measured, 0.0, model, APPLIED)
    moved = fit_model(measured + settled, settled, model, APPLIED)
    assert moved["error_pct"] == pytest.approx(alone["error_pct"], abs=1e-9)
    assert moved["gain"] == pytest.approx(alone["gain"], abs=1e-12)


@pytest.mark.parametrize("offset", [0.3e-9, -0.3e-9])
def test_level_away_from_the_settling_run_is_fitted(offset):
    # the whole loop settles offset from the level that the settling run gives
    measured = offset + step_response(1.0, START_ERROR - offset, 26)
    figures = fit_model(measured, 0.0, model, APPLIED)
    assert figures["level_s"] == pytest.approx(offset, abs=2e-12)
    assert figures["gain"] == pytest.approx(1.0, rel=1e-3)
    assert figures["error_pct"] < 0.2


def test_level_beyond_a_quarter_of_the_step_is_not_fitted():
    offset = 0.8e-9
    measured = offset + step_response(1.0, START_ERROR - offset, 26)
    figures = fit_model(measured, 0.0, model, APPLIED)
    assert figures["level_s"] == pytest.approx(0.25 * APPLIED)


def test_delay_is_fitted_apart_from_gain():
    figures = fit_model(step_response(1.0, START_ERROR, 26, delay=1), 0.0, model, APPLIED)
    assert figures["delay_cycles"] == pytest.approx(1.0, abs=0.05)
    assert figures["gain"] == pytest.approx(1.0, rel=0.02)
    assert figures["error_pct"] < 3.0


def test_open_loop_fails():
    figures = fit_model(np.full(26, START_ERROR), 0.0, model, APPLIED)
    assert figures["error_pct"] > 20.0


@pytest.mark.parametrize("measured, settled, simulate", [
    (-step_response(1.0, START_ERROR, 26), 0.0, model),
    (step_response(1.0, 0.3 * START_ERROR, 26), 0.0, model),
    (np.append(step_response(1.0, START_ERROR, 25), np.nan), 0.0, model),
    (step_response(1.0, START_ERROR, 3), 0.0, model),
    (step_response(1.0, START_ERROR, 26), np.nan, model),
    (step_response(1.0, START_ERROR, 26), 0.0, lambda gain, step, count: model(gain, step, count - 1)),
    (step_response(1.0, START_ERROR, 26), 0.0, lambda gain, step, count: np.full(count, np.nan)),
])
def test_unfit_step_raises(measured, settled, simulate):
    with pytest.raises(MeasurementError):
        fit_model(measured, settled, simulate, APPLIED)

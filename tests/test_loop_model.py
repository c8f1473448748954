import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, linear, lockmeas, loop, mash  # noqa: E402
from model.blocks import BenchError, FilterValues, LoopParams, PumpFigures  # noqa: E402

VOLTS = np.array([0.5, 0.675, 0.85, 1.025, 1.2])
FILTER = FilterValues(r1=14e3, c1=58e-12, c2=2e-12, r3=20e3, c3=0.4e-12, r_preset=3e3)


def tuning(kvco_per_v=0.2, centre_hz=1e9):
    return {band: centre_hz * (0.7 + 0.02 * band) * (1 + kvco_per_v * (VOLTS - 0.85)) for band in range(32)}


def make_params(kvco_per_v=0.2, icp=50e-6, bleed=0.0, reset=20e-12, filt=FILTER, table=None):
    pump = PumpFigures(np.array([0.5, 0.85, 1.2]), np.full(3, icp), np.full(3, icp), np.full(3, bleed), reset, 0.85)
    return LoopParams("tt", 100e6, VOLTS.copy(), table or tuning(kvco_per_v), pump, filt, 0.8e-9)


# LINEAR ANALYSIS
def test_second_order_margin_matches_closed_form():
    filt = FilterValues(r1=10e3, c1=100e-12, c2=1e-20, r3=1e-6, c3=1e-20)
    icp, kvco, ratio = 50e-6, 200e6, 10
    gain = icp * kvco / (ratio * filt.c1)
    tau = filt.r1 * filt.c1
    omega = math.sqrt((gain ** 2 * tau ** 2 + math.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2)
    pm, fc = linear.phase_margin(icp, kvco, ratio, filt)
    assert fc == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert pm == pytest.approx(math.degrees(math.atan(omega * tau)), abs=1e-4)


def test_third_order_margin_falls_with_the_extra_poles():
    pm2, _ = linear.phase_margin(50e-6, 200e6, 10, FilterValues(14e3, 58e-12, 1e-20, 1e-6, 1e-20))
    pm3, _ = linear.phase_margin(50e-6, 200e6, 10, FILTER)
    assert pm3 < pm2 - 5


def test_worst_margin_is_the_least_in_either_order():
    table = tuning()
    steep = {band: table[band] * (1 + 1.5 * (VOLTS - 0.85)) / (1 + 0.2 * (VOLTS - 0.85)) for band in (3,)}
    for order in ((3, 20), (20, 3)):
        rows = dict(table)
        rows[order[0]] = steep[3] * table[order[0]][2] / table[3][2]
        worst, judged = linear.worst_margin(linear.operating_points(make_params(table=rows)), FILTER)
        assert worst["band"] == order[0]
        assert worst["pm_deg"] == min(point["pm_deg"] for point in judged)


def test_gain_spread_in_either_order():
    table = tuning()
    for band in (0, 31):
        rows = dict(table)
        rows[band] = table[band] * (1 + 0.4 * (VOLTS - 0.85)) / (1 + 0.2 * (VOLTS - 0.85))
        spread = linear.gain_figures(make_params(table=rows))["gain_spread"]
        assert spread == pytest.approx((0.4 / 0.86) / (0.2 / 1.07), rel=1e-9)


# FILTER
def test_filter_step_holds_the_charge():
    filt = loop.Filter(FILTER, 0.85)
    current, time = 50e-6, 7e-9
    x = filt.at(np.full(3, 0.85), current, False, time)[0]
    charge = float(filt.capacitance @ (x - 0.85))
    assert charge == pytest.approx(current * time, rel=1e-9)

    # after the current stops the charge spreads over C1 + C2 + C3
    settled = filt.at(x, 0.0, False, 50e-6)[0]
    assert settled == pytest.approx(np.full(3, 0.85 + current * time / filt.total_c), rel=1e-9)


def test_filter_step_matches_fine_integration():
    filt = loop.Filter(FILTER, 0.85)
    x = np.array([0.8, 0.9, 0.85])
    exact = filt.at(x, -20e-6, False, 5e-9)[0]
    h, y = 1e-13, x.copy()
    for _ in range(50000):
        k1 = filt.a @ y + filt.b * -20e-6
        k2 = filt.a @ (y + 0.5 * h * k1) + filt.b * -20e-6
        y = y + h * k2
    assert exact == pytest.approx(y, abs=1e-7)
    assert exact[1] < x[1]


def test_preset_pulls_to_its_level():
    filt = loop.Filter(FILTER, 0.85)
    tau = FILTER.r_preset * filt.total_c
    x = filt.at(np.full(3, 1.1), 0.0, True, tau)[0]
    assert x[2] - 0.85 == pytest.approx(0.25 * math.exp(-1), rel=1e-6)


# EDGE MODEL
def linear_step(params, vctrl, ratio, times):
    """Lag of div behind ref after a phase step, from the linear loop, as a share of the step."""
    f, tab = params.filt, loop.Tuning(params.volts, params.tuning_hz)
    gain = params.pump.i_up_a[1] * tab.kvco(10, vctrl) / ratio
    one_r1 = np.poly1d([f.r1 * f.c1, 1])
    one_r3 = np.poly1d([f.r3 * f.c3, 1])
    s = np.poly1d([1, 0])
    den = one_r1 * (s * f.c2 * one_r3 + s * f.c3) + s * f.c1 * one_r3
    total = s * den + gain * one_r1
    poles = np.roots(total.coeffs)
    value = np.zeros(len(times), dtype=complex)
    for pole in poles:
        value += den(pole) / total.deriv()(pole) * np.exp(pole * times)
    return value.real


def test_edge_model_settles_like_the_linear_loop():
    params = make_params()
    band, ratio = 10, 10
    vctrl = 0.85 + (ratio * 1e8 / params.tuning_hz[band][2] - 1) / 0.2
    step = 2e-9
    result = loop.phase_step_response(params, band, vctrl, step, [ratio] * 400, 300)
    times = result["ref_edges"] - result["ref_edges"][0]
    predicted = step * linear_step(params, vctrl, ratio, times)
    error = result["lag_s"] - predicted
    assert abs(result["lag_s"][-1]) < 0.02 * step
    assert np.sqrt(np.mean(error ** 2)) < 0.06 * step


def test_edge_model_counts_the_ratio_sequence():
    params = make_params(bleed=10e-6, reset=0.5e-9)
    ratios = [8, 9, 7, 10, 8, 8, 9, 7] * 20
    result = loop.phase_step_response(params, 6, 0.85, 2e-9, ratios, 100)
    lag = result["lag_s"]
    assert np.all(np.isfinite(lag)) and len(lag) == 101
    assert list(result["ratios"]) == ratios[:101]


def test_start_state_is_nc1_cpout_vctrl():
    # With the pump all but off, the filter shares the start charge: vctrl
    # ends at the capacitance-weighted mean of the three start voltages.
    params = make_params(icp=1e-15)
    start = np.array([0.90, 0.86, 0.85])
    run = loop.Loop(params, 10, start, t=0.0)
    run.advance(2e-6)
    c = np.array([FILTER.c1, FILTER.c2, FILTER.c3])
    assert run.vctrl == pytest.approx(float(c @ start / c.sum()), abs=2e-4)
    assert abs(run.vctrl - 0.85) > 0.04


def test_start_state_one_voltage_is_a_settled_start():
    params = make_params(bleed=10e-6, reset=0.5e-9)
    ratios = [8, 9, 7, 10] * 20
    one = loop.phase_step_response(params, 6, 0.85, 2e-9, ratios, 40)
    three = loop.phase_step_response(params, 6, [0.85, 0.85, 0.85], 2e-9, ratios, 40)
    assert np.array_equal(one["lag_s"], three["lag_s"])


def test_start_state_with_c1_high_pulls_the_lag_in():
    params = make_params(bleed=10e-6, reset=0.5e-9)
    ratios = [8] * 60
    settled = loop.phase_step_response(params, 6, 0.85, 2e-9, ratios, 40)
    high = loop.phase_step_response(params, 6, [0.89, 0.85, 0.85], 2e-9, ratios, 40)
    low = loop.phase_step_response(params, 6, [0.81, 0.85, 0.85], 2e-9, ratios, 40)
    assert high["lag_s"][20] < settled["lag_s"][20] - 0.2e-9
    assert low["lag_s"][20] > settled["lag_s"][20] + 0.2e-9


@pytest.mark.parametrize("state", [[0.85, 0.85], [0.85, float("nan"), 0.85], [[0.85] * 3]])
def test_start_state_garbled_fails(state):
    with pytest.raises(loop.LoopError):
        loop.Loop(make_params(), 10, state)


def test_bleed_sets_the_lock_lag():
    bleed, icp = 10e-6, 50e-6
    params = make_params(bleed=bleed, icp=icp, reset=0.5e-9)
    band = 10
    vctrl = 0.85 + (10 * 1e8 / params.tuning_hz[band][2] - 1) / 0.2
    result = loop.phase_step_response(params, band, vctrl, 2e-9, [10] * 700, 600)
    assert result["lag_s"][-1] == pytest.approx(bleed / icp * 10e-9, rel=0.03)


def test_loop_runs_edge_by_edge_with_preset_and_enable():
    params = make_params(bleed=10e-6, reset=0.5e-9)
    model = loop.Loop(params, 16, 0.85, preset=True)
    kinds = []
    while model.t < 200e-9:
        for kind, _ in model.advance(model.next_event()):
            kinds.append(kind)
    assert kinds.count("ref") == 20 and kinds.count("div") > 10
    assert model.vctrl == pytest.approx(0.85, abs=1e-6)

    model.enabled = False
    events = model.advance(model.t + 100e-9)
    assert all(kind == "ref" for kind, _ in events)


def test_stopped_reference_gives_no_edge_and_resumes_on_its_grid():
    params = make_params(bleed=10e-6, reset=0.5e-9)
    model = loop.Loop(params, 16, 0.85, ref_first=5e-9)
    model.ref_gap = (52e-9, 101e-9)
    refs = []
    while model.t < 200e-9:
        refs += [time for kind, time in model.advance(model.next_event()) if kind == "ref"]
    expected = [5e-9 + 10e-9 * k for k in range(20) if not 52e-9 <= 5e-9 + 10e-9 * k < 101e-9]
    assert refs == pytest.approx(expected[:len(refs)], abs=1e-15)
    assert len(refs) == 15


def test_stopped_reference_leaves_the_pump_pulling_down():
    params = make_params(bleed=10e-6, reset=0.5e-9)
    settled = loop.Loop(params, 16, 0.85)
    stopped = loop.Loop(params, 16, 0.85)
    stopped.ref_gap = (0.0, 1.0)
    for model in (settled, stopped):
        while model.t < 300e-9:
            model.advance(model.next_event())
    assert stopped.vctrl < settled.vctrl - 0.05


# Loop figures of the tt lock bench at band 14. With the long reset pulse
# and the curved pump currents, a crossing searched over two different
# intervals lands a few 1e-22 s apart, which once started a cycle on the
# previous ratio.
def lock_bench_params():
    pump = PumpFigures(np.array([0.5, 0.85, 1.2]), np.array([45.61e-6, 47.59e-6, 46.94e-6]),
                       np.array([47.13e-6, 48.08e-6, 47.62e-6]), np.array([10.02e-6, 10.27e-6, 10.83e-6]),
                       0.8837e-9, 0.8554)
    filt = FilterValues(r1=11.10e3, c1=71.69e-12, c2=0.904e-12, r3=35.64e3, c3=0.357e-12, r_preset=3.818e3)
    table = {14: np.array([772.53e6, 808.51e6, 854.04e6])}
    return LoopParams("tt", 100e6, np.array([0.65, 0.85, 1.05]), table, pump, filt, 0.2417e-9, 0.5)


def test_advance_stops_at_the_predicted_edge():
    ratios = mash.ratios(8, 6554, 320)
    model = loop.Loop(lock_bench_params(), 14, 0.8565, t=9e-9, ref_first=10e-9, div_first=12e-9, ratio=ratios[0])
    count = 0
    while count < 300:
        target = model.next_event()
        events = model.advance(target)
        assert events and all(time == target for _, time in events)
        for kind, _ in events:
            if kind == "div":
                count += 1
                model.ratio = ratios[count - 1]


def test_every_cycle_counts_its_own_ratio():
    ratios = mash.ratios(8, 6554, 302)
    result = loop.phase_step_response(lock_bench_params(), 14, 0.8565, 2e-9, ratios, 300)
    period = 10e-9 / (8 + 6554 / 65536)
    error = result["lag_s"] - lockmeas.displacement(ratios[:300], 8, 6554 / 65536, period)
    assert np.max(np.diff(error)) < 0.25 * period


# PARAMETER FILES
def test_params_round_trip(tmp_path):
    params = make_params(bleed=10e-6)
    path = tmp_path / "params.json"
    params.to_json(path, generated_by="test")
    again = LoopParams.from_json(path)
    assert again.tuning_hz[7] == pytest.approx(params.tuning_hz[7])
    assert again.filt.r1 == params.filt.r1 and again.pump.reset_s == params.pump.reset_s


@pytest.mark.parametrize("damage", ["missing", "garbled", "band", "negative", "nan"])
def test_bad_params_fail(tmp_path, damage):
    path = tmp_path / "params.json"
    make_params().to_json(path)
    data = json.loads(path.read_text())
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text()[:200])
    else:
        if damage == "band":
            del data["tuning_hz"]["31"]
        elif damage == "negative":
            data["filt"]["c1"] = -1e-12
        else:
            data["pump"]["i_up_a"][1] = float("nan")
        path.write_text(json.dumps(data))
    with pytest.raises(BenchError):
        LoopParams.from_json(path)


# NGSPICE OUTPUT
@pytest.mark.parametrize("text", ["", "fhz = nan", "fhz = abc", "other = 1"])
def test_bad_figures_fail(text):
    with pytest.raises(BenchError):
        blocks.figures(text, ["fhz"])


def test_sweep_output_must_hold_every_edge():
    points = [blocks.Point(3, 0.5, 3, 6, 20e-12, stop_s=10e-9)]
    good = "\n".join(f"p0e{k} = {k * 1e-9:.6e}" for k in range(3, 7)) + "\nsweep_done = 1\n"
    assert blocks.sweep_frequencies(good, points, "test") == pytest.approx([blocks.trapezoidal_hz(1e9, 20e-12)])
    with pytest.raises(BenchError):
        blocks.sweep_frequencies(good.replace("p0e5", "p0e9"), points, "test")
    with pytest.raises(BenchError):
        blocks.sweep_frequencies(good.replace("5.000000e-09", "5.300000e-09"), points, "test")


def test_trapezoidal_correction():
    assert blocks.trapezoidal_hz(881e6, 10e-12) / 881e6 - 1 == pytest.approx(2.55e-4, rel=0.01)
    assert blocks.trapezoidal_hz(881e6, 20e-12) / 881e6 - 1 == pytest.approx(4 * 2.55e-4, rel=0.01)


def test_snapshot_start_forces_open_plates_only():
    snapshot = {"time": 1e-7, "v(p1)": 1.2, "v(xring.x)": 0.4, "v(vctrl)": 0.85, "v(xv2i.g1)": 0.78,
                "v(m.xband.xs#body)": 0.1, "v(xband.p1x4)": 1.7, "v(xband.p1x0)": 0.0, "v(xband.p1x2)": 0.0}
    snapshot.update({f"v(xcell1.n{k})": 0.9 for k in range(60)})
    text = blocks.snapshot_start(snapshot, 0b00101, 4)
    assert "v(p1)=1.2" in text and "v(xband.p1x0)=1.7" in text and "v(xband.p1x2)=1.7" in text
    assert "p1x4" not in text and "vctrl" not in text and "xv2i" not in text and "#" not in text
    with pytest.raises(BenchError):
        blocks.snapshot_start({"v(p1)": 1.0}, 0, 4)


def test_garbled_snapshot_fails(tmp_path):
    path = tmp_path / "snap.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nVariables:\n")
    with pytest.raises(BenchError):
        blocks.read_snapshot(path)
    with pytest.raises(BenchError):
        blocks.read_snapshot(tmp_path / "missing.raw")


def test_wave_file_must_match(tmp_path):
    path = tmp_path / "wave.txt"
    with pytest.raises(BenchError):
        blocks.read_columns(path, 1)
    path.write_text("1 2 3\n" * 20)
    with pytest.raises(BenchError):
        blocks.read_columns(path, 1)


# BLOCK FITS
def test_pump_figures_recover_known_currents():
    up, dn, bleed, reset = 48e-6, 45e-6, 10.5e-6, 0.9e-9
    lines = []
    for k in range(3):
        for key, lag in blocks.OFFSETS_NS.items():
            lag *= 1e-9
            mean = (up * (lag + reset) - dn * reset) / 10e-9 if lag > 0 else (up * reset - dn * (reset - lag)) / 10e-9
            for w, drift in enumerate((4e-6, 2e-6, 1e-6)):
                lines.append(f"i_{key}_{k}_{w} = {mean - bleed + drift * (lag + 4e-9) / 7e-9:.9e}")
    lines += [f"reset_s = {reset}", "preset_v = 0.85", "pump_done = 1"]
    pump = blocks.pump_figures("\n".join(lines))
    assert pump.i_up_a == pytest.approx(np.full(3, up), rel=1e-6)
    assert pump.i_dn_a == pytest.approx(np.full(3, dn), rel=1e-6)
    assert pump.i_bleed_a == pytest.approx(np.full(3, bleed), rel=1e-6)
    with pytest.raises(BenchError):
        blocks.pump_figures("\n".join(lines[1:]))


def test_settled_mean_takes_a_geometric_approach_to_its_limit():
    assert blocks.settled_mean([5.0, 3.0, 2.0], "test") == pytest.approx(1.0)
    assert blocks.settled_mean([-5.0, -3.0, -2.0], "test") == pytest.approx(-1.0)
    assert blocks.settled_mean([1.0, 1.0, 1.0], "test") == 1.0
    for values in ([1.0, 2.0, 4.0], [1.0, 3.0, 2.0]):
        with pytest.raises(BenchError):
            blocks.settled_mean(values, "test")


def test_filter_fit_recovers_the_network():
    freq = np.logspace(3, 9, 121)
    s = 2j * np.pi * freq
    f = FILTER
    y1 = 1 / (f.r1 + 1 / (s * f.c1))
    y3 = 1 / (f.r3 + 1 / (s * f.c3))
    vc = 1 / (s * f.c2 + y1 + y3)
    vn = vc * y1 / (s * f.c1)
    vv = vc / (1 + s * f.r3 * f.c3)
    fitted = blocks.fit_filter(freq, vc, vn, vv, np.full(len(freq), 3e3 + 0j))
    for name in ("r1", "c1", "c2", "r3", "c3"):
        assert getattr(fitted, name) == pytest.approx(getattr(f, name), rel=1e-6)
    assert fitted.r_preset == pytest.approx(3e3)
    with pytest.raises(BenchError):
        blocks.fit_filter(freq, vc, vn, vv * (1 + 0.2 * (freq > 1e6)), vc)


def test_divider_delay_picks_the_edge_common_to_both_bands():
    found = []
    for period in (1.25e-9, 0.8e-9):
        time = np.arange(0, 60e-9, 5e-12)
        ring = np.sin(2 * np.pi * time / period)
        rising = np.arange(1, 80) * period
        div_edges = rising[::8] + 0.83e-9
        div = np.zeros_like(time)
        for edge in div_edges:
            div[(time >= edge) & (time < edge + 2 * period)] = 1.8
        found.append(blocks.delay_candidates(time, ring, div, 1.8, "test"))
    pairs = [(abs(found[0][a] - found[1][b]), a, b) for a in found[0] for b in found[1] if a[0] == b[0]]
    _, low, high = min(pairs)
    assert low[0] == "rise" and found[0][low] == pytest.approx(0.83e-9, abs=10e-12)
    assert found[1][high] == pytest.approx(0.83e-9, abs=10e-12)


# FILTER DESIGN
def test_filter_design_places_the_crossover_and_the_zero():
    sys.path.insert(0, str(ROOT / "tools"))
    import filter_design

    gain = 50e-6 * 200e6 / 10
    filt = filter_design.design(gain)
    pm, fc = linear.phase_margin(50e-6, 200e6, 10, filt)
    assert fc == pytest.approx(2e6, rel=1e-6)
    assert 1 / (2 * math.pi * filt.r1 * filt.c1) == pytest.approx(2e5, rel=1e-9)
    assert 1 / (2 * math.pi * filt.r3 * filt.c3) == pytest.approx(2e7, rel=1e-9)
    assert 50 < pm < 70
    doubled = filter_design.design(2 * gain)
    assert doubled.c1 == pytest.approx(2 * filt.c1, rel=0.02)


# DIVIDER DELAY CHOICE

def _rising_candidates(delay, period):
    first = delay - period if delay > period else delay
    return {("rise", back): first + (back - 1) * period for back in (1, 2, 3)}


def test_pick_delay_takes_the_delay_both_bands_share():
    from model.blocks import pick_delay
    delay, phase, _ = pick_delay(_rising_candidates(1.0e-9, 1.43e-9), _rising_candidates(1.0e-9, 0.9e-9))
    assert abs(delay - 1.0e-9) < 1e-12 and phase == 0.0


def test_pick_delay_ignores_a_later_chance_agreement():
    from model.blocks import pick_delay
    low = {("rise", 1): 1.0e-9, ("rise", 2): 2.565e-9, ("rise", 3): 4.0e-9}
    high = {("rise", 1): 0.1e-9, ("rise", 2): 1.0e-9, ("rise", 3): 2.57e-9}
    assert abs(pick_delay(low, high)[0] - 1.0e-9) < 1e-12
    assert abs(pick_delay(high, low)[0] - 1.0e-9) < 1e-12


def test_pick_delay_fails_without_agreement():
    from model.blocks import BenchError, pick_delay
    with pytest.raises(BenchError):
        pick_delay({("rise", 1): 1.0e-9}, {("rise", 1): 1.5e-9})


# LOCAL OSCILLATOR GAIN
# A concave tuning curve f = f0 (1 + a u - b u^2), u = vctrl - 0.5 V, whose
# slope at 0.5 V is 1.075 times the slope of the table's first segment.
CONCAVE_A, CONCAVE_B = 0.40, 0.16


def concave_hz(band, volts):
    u = np.asarray(volts, dtype=float) - 0.5
    return 0.70e9 * 1.03 ** band * (1 + CONCAVE_A * u - CONCAVE_B * u ** 2)


def concave_slope(band, vctrl):
    return 0.70e9 * 1.03 ** band * (CONCAVE_A - 2 * CONCAVE_B * (vctrl - 0.5))


def concave_params(filt=FILTER):
    return make_params(table={band: concave_hz(band, VOLTS) for band in range(32)}, icp=60e-6, filt=filt)


def exact_reader(asked):
    def read(keys):
        asked.extend(keys)
        return {key: concave_slope(*key) for key in keys}
    return read


def test_open_loop_gain_carries_the_divider_delay():
    delay = 0.37e-9
    plain, fc = linear.phase_margin(50e-6, 200e6, 10, FILTER)
    late, fc_late = linear.phase_margin(50e-6, 200e6, 10, FILTER, delay)
    assert fc_late == fc
    assert plain - late == pytest.approx(360 * fc * delay, rel=1e-9)
    gain = linear.open_loop_gain(fc, 50e-6, 200e6, 10, FILTER, delay)
    assert 180 + np.angle(gain, deg=True) == pytest.approx(late, abs=1e-6)


@pytest.mark.parametrize("delay", [-1e-9, float("nan"), 6e-9])
def test_garbled_divider_delay_fails(delay):
    with pytest.raises(ValueError):
        linear.phase_margin(50e-6, 200e6, 10, FILTER, delay)


def test_local_margin_on_a_concave_curve_has_the_known_answer():
    params = concave_params()
    points = linear.operating_points(params)
    asked = []
    worst, judged, summary = linear.local_margin(points, FILTER, exact_reader(asked), 0.37e-9)

    # every point judged with its exact slope, by brute force
    exact = [linear.phase_margin(p["icp_a"], concave_slope(p["band"], p["vctrl"]), p["ratio"], FILTER, 0.37e-9)[0]
             for p in points]
    assert worst["pm_deg"] == pytest.approx(min(exact), abs=1e-9)
    assert worst["kvco_hz_per_v"] == pytest.approx(concave_slope(worst["band"], worst["vctrl"]), rel=1e-12)

    # the high-gain end at 0.5 V is where the segment slope reads low
    assert worst["vctrl"] == 0.5
    assert worst["kvco_hz_per_v"] / worst["segment_kvco_hz_per_v"] == pytest.approx(
        CONCAVE_A / (CONCAVE_A - CONCAVE_B * 0.175), rel=1e-9)
    assert summary["segment_worst_deg"] > worst["pm_deg"] + 1
    assert 0 < len(set(asked)) < len(points)


def test_local_margin_reads_only_near_the_least():
    params = concave_params()
    points = linear.operating_points(params)
    _, coarse = linear.worst_margin(points, FILTER)
    asked = []
    linear.local_margin(points, FILTER, exact_reader(asked))
    least = min(p["pm_deg"] for p in coarse)
    near = {(p["band"], p["vctrl"]) for p in coarse if p["pm_deg"] <= least + linear.LOCAL_WINDOW_DEG}
    assert set(asked) == near


def test_local_margin_fails_on_a_missing_slope():
    params = concave_params()

    def read(keys):
        return {key: concave_slope(*key) for key in keys[1:]}

    with pytest.raises(linear.MarginError):
        linear.local_margin(linear.operating_points(params), FILTER, read)


@pytest.mark.parametrize("bad", [float("nan"), -2e8, 0.0, "2e8", None])
def test_local_margin_fails_on_a_garbled_slope(bad):
    params = concave_params()

    def read(keys):
        slopes = {key: concave_slope(*key) for key in keys}
        slopes[keys[0]] = bad
        return slopes

    with pytest.raises(linear.MarginError):
        linear.local_margin(linear.operating_points(params), FILTER, read)


def test_local_margin_fails_when_unread_points_may_lie_lower():
    # a reader that moves every margin by far more than the window of reads
    params = concave_params()
    with pytest.raises(linear.MarginError):
        linear.local_margin(linear.operating_points(params), FILTER,
                            lambda keys: {key: 3 * concave_slope(*key) for key in keys})


def test_local_slopes_pair_the_reads_around_each_level():
    assert blocks.local_levels({0.5, 0.85}, 0.025) == [0.475, 0.525, 0.825, 0.875]
    assert blocks.local_levels({0.5, 0.52}, 0.025) == [0.475, 0.495, 0.525, 0.545]


def test_calibration_scale_follows_the_levels():
    params = make_params()
    params.notes = {"tuning_calibration_points": [[16, 0.5], [16, 0.85], [16, 1.2]],
                    "tuning_correction_pct": [1.3, 0.0, -0.4]}
    scale = blocks.calibration_scale(params, np.array([0.475, 0.5, 0.675, 1.2, 1.225]))
    assert scale == pytest.approx([1.013, 1.013, 1.0065, 0.996, 0.996], rel=1e-12)


@pytest.mark.parametrize("notes", [{}, {"tuning_calibration_points": [[16, 0.5]], "tuning_correction_pct": [1.0, 2.0]},
                                   {"tuning_calibration_points": [[16, 0.5], [16, 0.85]],
                                    "tuning_correction_pct": [1.0, "x"]}])
def test_calibration_scale_refuses_missing_or_garbled_notes(notes):
    params = make_params()
    params.notes = notes
    with pytest.raises(BenchError):
        blocks.calibration_scale(params, np.array([0.5]))


# A knee whose steepest slope lies at 0.55 V, between the table's levels
def knee_hz(band, volts):
    u = np.asarray(volts, dtype=float) - 0.55
    return 0.70e9 * 1.03 ** band * (1 + 0.2 * u + 0.0016 * np.tanh(u / 0.04))


def knee_slope(band, vctrl):
    u = vctrl - 0.55
    return 0.70e9 * 1.03 ** band * (0.2 + 0.04 / np.cosh(u / 0.04) ** 2)


def test_local_margin_finds_a_steep_knee_between_table_levels():
    params = make_params(table={band: knee_hz(band, VOLTS) for band in range(32)}, icp=60e-6)
    points = linear.operating_points(params, step=linear.JUDGED_STEP_V)
    assert sorted({p["vctrl"] for p in points}) == [round(0.5 + 0.05 * k, 4) for k in range(15)]
    worst, _, _ = linear.local_margin(points, FILTER, lambda keys: {key: knee_slope(*key) for key in keys}, 0.37e-9)
    exact = [linear.phase_margin(p["icp_a"], knee_slope(p["band"], p["vctrl"]), p["ratio"], FILTER, 0.37e-9)[0]
             for p in points]
    assert worst["pm_deg"] == pytest.approx(min(exact), abs=1e-9)
    assert worst["vctrl"] == 0.55

    # the table's levels alone miss the knee
    coarse, _, _ = linear.local_margin(linear.operating_points(params), FILTER,
                                       lambda keys: {key: knee_slope(*key) for key in keys}, 0.37e-9)
    assert coarse["pm_deg"] > worst["pm_deg"] + 1


def test_judged_levels_refuse_a_bad_step():
    with pytest.raises(ValueError):
        linear.judged_levels(VOLTS, (0.5, 1.2), 0.0)


def test_reference_bands_span_the_candidates():
    assert linear.reference_bands([19, 20, 21, 22, 23, 24, 25]) == [19, 22, 25]
    assert linear.reference_bands([7, 8]) == [7, 8]


def test_estimated_search_on_a_concave_curve_reads_less_for_the_same_answer():
    params = concave_params()
    points = linear.operating_points(params, step=linear.JUDGED_STEP_V)
    asked = []
    worst, _, summary = linear.local_margin(points, FILTER, exact_reader(asked), 0.37e-9,
                                            tuning_hz=params.tuning_hz, volts=params.volts)
    exact = [linear.phase_margin(p["icp_a"], concave_slope(p["band"], p["vctrl"]), p["ratio"], FILTER, 0.37e-9)[0]
             for p in points]
    assert worst["pm_deg"] == pytest.approx(min(exact), abs=1e-9)
    _, coarse = linear.worst_margin(points, FILTER, 0.37e-9)
    assert summary["estimated"] > 0
    assert len(set(asked)) < len(linear.local_candidates(coarse))
    assert summary["largest_estimate_error_deg"] < 1e-6


def test_estimated_search_fails_when_bands_do_not_interpolate():
    # KVCO/f bends across the bands, so the estimates between references miss
    params = concave_params()
    points = linear.operating_points(params, step=linear.JUDGED_STEP_V)

    def read(keys):
        return {(band, v): concave_slope(band, v) * (1 + 0.02 * (band - 20) ** 2) for band, v in keys}

    with pytest.raises(linear.MarginError):
        linear.local_margin(points, FILTER, read, tuning_hz=params.tuning_hz, volts=params.volts)


# SHORTER BAND RUNS
def test_band_runs_leave_off_only_the_first_cell_converters():
    full = blocks.oscillator_lines(5, chain=False).split("\n")
    bare = blocks.oscillator_lines(5, chain=False, converters=False).split("\n")
    gone = [line.split()[0] for line in full if line not in bare]
    assert sorted(gone) == ["cclk2", "cdiv", "xclock2", "xdivout"]
    assert all(line in full for line in bare)
    assert any(line.startswith("xcell1 ") for line in bare)
    assert blocks.oscillator_lines(5, chain=True, converters=False) == blocks.oscillator_lines(5, chain=True)


def test_snapshot_start_without_converters_drops_their_nodes():
    snapshot = {"v(p1)": 1.2, "v(div)": 0.0, "v(clk2)": 1.8, "v(xclock2.a)": 0.3, "v(xdivout.y)": 1.1,
                "v(clk_pll)": 1.8, "v(divider)": 0.5}
    snapshot.update({f"v(xcell1.n{k})": 0.9 for k in range(60)})
    full = blocks.snapshot_start(snapshot, 0, 4)
    bare = blocks.snapshot_start(snapshot, 0, 4, converters=False)
    for name in ("v(div)=", "v(clk2)=", "v(xclock2.a)=", "v(xdivout.y)="):
        assert name in full and name not in bare
    assert "v(clk_pll)=1.8" in bare and "v(divider)=0.5" in bare and "v(p1)=1.2" in bare


def test_following_levels_stop_past_the_last_edge_of_the_one_before():
    points = [blocks.Point(3, 0.5, 2, 4, 30e-12, stop_s=9e-9), blocks.Point(3, 0.6, 2, 4, 30e-12, after=0),
              blocks.Point(3, 0.7, 3, 6, 30e-12, after=1)]
    deck = blocks.sweep_deck({"name": "tt", "header": "h", "netlist": "n", "vdd": 1.8}, points)
    lines = deck.split("\n")
    assert "let stop = 9.0000e-09" in lines
    assert f"let stop = 1e-10*(floor(($t0 + {blocks.EDGE_TAIL_PERIODS}/$f0)/1e-10) + 1)" in lines
    assert 'set t0 = "$&p0e4"' in lines and not any(line.startswith("set t1") for line in lines)

    # other edges than the level before keep the count from its frequency
    assert "let stop = 1e-10*(floor(6.8/$f1/1e-10) + 1)" in lines
    assert lines.index('set t0 = "$&p0e4"') < lines.index(f"let stop = 1e-10*(floor(($t0 + {blocks.EDGE_TAIL_PERIODS}"
                                                           f"/$f0)/1e-10) + 1)")


def test_settled_points_keep_their_own_lengths():
    points = blocks.settled_points(16, 0.85)
    assert not blocks.follows(points, points[1])
    deck = blocks.sweep_deck({"name": "tt", "header": "h", "netlist": "n", "vdd": 1.8}, points)
    assert "$t" not in deck and "set t" not in deck


def calibrated_params():
    params = make_params()
    params.notes = {"tuning_calibration_points": [[16, 0.5], [16, 0.85], [16, 1.2]],
                    "tuning_correction_pct": [2.0, 0.0, -1.0], "tuning_settled_hz": [0.9e9, 1e9, 1.1e9]}
    return params


def test_table_quick_hz_undoes_the_calibration_and_runs_straight_past_the_ends():
    params = calibrated_params()
    row = params.tuning_hz[7]
    assert blocks.table_quick_hz(params, 7, 0.5) == pytest.approx(row[0] / 1.02, rel=1e-12)
    assert blocks.table_quick_hz(params, 7, 1.2) == pytest.approx(row[-1] / 0.99, rel=1e-12)
    slope = (row[1] - row[0]) / 0.175
    assert blocks.table_quick_hz(params, 7, 0.475) == pytest.approx((row[0] - 0.025 * slope) / 1.02, rel=1e-12)
    top = (row[-1] - row[-2]) / 0.175
    assert blocks.table_quick_hz(params, 7, 1.225) == pytest.approx((row[-1] + 0.025 * top) / 0.99, rel=1e-12)
    middle = 0.5 * (row[1] + row[2]) / blocks.calibration_scale(params, np.array([0.7625]))[0]
    assert blocks.table_quick_hz(params, 7, 0.7625) == pytest.approx(middle, rel=1e-12)


def fake_band_runs(monkeypatch, quick):
    runs = []

    def band_run(corner, folder, band, volts, start, centre_hz=None, name="tuning", first_hz=None):
        runs.append((band, [float(v) for v in volts], first_hz))
        return np.array([quick(band, v) for v in volts])

    monkeypatch.setattr(blocks, "read_snapshot", lambda path: {})
    monkeypatch.setattr(blocks, "snapshot_start", lambda *args, **kwargs: ".ic")
    monkeypatch.setattr(blocks, "band_run", band_run)
    return runs


def test_local_slopes_take_table_levels_from_the_table(monkeypatch):
    params = calibrated_params()
    params.tuning_hz[7] = 1e9 * (1 + 0.3 * VOLTS) * np.array([1, 1.001, 1, 0.999, 1])  # off the fake's line

    def quick(band, v):
        return 1e9 * (1 + 0.3 * v) / blocks.calibration_scale(params, np.array([v]))[0]

    runs = fake_band_runs(monkeypatch, quick)
    slopes, reads = blocks.local_slopes({}, Path("."), params, [(7, 1.0), (7, 0.65), (9, 0.7)])
    assert sorted((band, volts) for band, volts, _ in runs) == [(7, [0.625, 0.975]), (9, [0.725])]
    table = params.tuning_hz[7]
    assert slopes[(7, 1.0)] == pytest.approx((table[3] - 1e9 * (1 + 0.3 * 0.975)) / 0.05, rel=1e-9)
    read = next(r for r in reads if (r["band"], r["vctrl"]) == (7, 1.0))
    assert read["hz"][1] == table[3]
    assert read["hz"][0] == pytest.approx(1e9 * (1 + 0.3 * 0.975), rel=1e-12)

    # the first level's run is bounded by the table's quick reading there
    first = {band: hz for band, _, hz in runs}
    assert first[7] == pytest.approx(blocks.FIRST_MARGIN * blocks.table_quick_hz(params, 7, 0.625), rel=1e-12)


def test_local_slopes_run_nothing_when_the_table_holds_both_levels(monkeypatch):
    params = calibrated_params()
    runs = fake_band_runs(monkeypatch, lambda band, v: 1e9)
    params.volts = np.array([0.5, 0.65, 0.85, 1.025, 1.2])
    params.tuning_hz = {band: 1e9 * (1 + 0.02 * band) * (1 + 0.3 * (params.volts - 0.85)) for band in range(32)}
    slopes, _ = blocks.local_slopes({}, Path("."), params, [(4, 0.625)])
    assert runs == [(4, [0.6], pytest.approx(blocks.FIRST_MARGIN * blocks.table_quick_hz(params, 4, 0.6)))]
    runs.clear()
    params.volts = np.array([0.5, 0.6, 0.65, 1.025, 1.2])
    params.tuning_hz = {band: 1e9 * (1 + 0.02 * band) * (1 + 0.3 * (params.volts - 0.85)) for band in range(32)}
    slopes, _ = blocks.local_slopes({}, Path("."), params, [(4, 0.625)])
    assert runs == []
    assert slopes[(4, 0.625)] == pytest.approx(1e9 * 1.08 * 0.3, rel=1e-9)


def test_local_slopes_without_a_calibration_fail(monkeypatch):
    params = make_params()
    fake_band_runs(monkeypatch, lambda band, v: 1e9 * (1 + 0.3 * v))
    with pytest.raises(BenchError):
        blocks.local_slopes({}, Path("."), params, [(7, 0.7)])


def test_settled_points_step_only_the_late_read():
    quick, late = blocks.settled_points(16, 0.85, step_s=30e-12)
    assert (quick.step_s, late.step_s) == (blocks.QUICK_STEP_S, 30e-12)
    assert blocks.settled_points(16, 0.85)[1].step_s == blocks.STEP_S == 20e-12

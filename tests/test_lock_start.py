import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lock  # noqa: E402
from model.blocks import BenchError  # noqa: E402


def test_start_state_is_read_one_preset_lead_before_the_first_edge():
    time = np.linspace(0, 20e-9, 2001)
    nc1 = 0.90 + 0 * time
    cpout = 0.80 + 1e6 * time          # 0.81 V at 10 ns
    vctrl = 0.70 + 2e6 * time          # 0.72 V at 10 ns
    state = lock.start_state(time, nc1, cpout, vctrl, 10e-9 + lock.PRESET_LEAD)
    assert state == pytest.approx([0.90, 0.81, 0.72], abs=1e-6)


def test_start_state_keeps_the_node_order():
    time = np.linspace(0, 20e-9, 201)
    state = lock.start_state(time, 0.9 + 0 * time, 0.8 + 0 * time, 0.7 + 0 * time, 12e-9)
    assert list(np.round(state, 6)) == [0.9, 0.8, 0.7]


def test_start_state_outside_the_wave_fails():
    time = np.linspace(5e-9, 20e-9, 151)
    flat = 0.85 + 0 * time
    with pytest.raises(BenchError):
        lock.start_state(time, flat, flat, flat, 5.5e-9)


# FALLING-EDGE CASE
def test_crossing_cycle_is_the_first_below_the_level():
    lags = np.array([7.5, 7.0, 6.2, 5.4, 5.1, 4.9, 5.05, 4.6, 4.0]) * 1e-9
    assert lock.crossing_cycle(lags, 5e-9) == 5


@pytest.mark.parametrize("lags", [[4.9, 4.0, 3.0], [7.5, 6.0, 5.2, 5.1], [], [5.0, 4.0]])
def test_no_crossing_from_above_fails(lags):
    with pytest.raises(BenchError):
        lock.crossing_cycle(np.array(lags) * 1e-9, 5e-9)


# MODEL FIT ON THE LOOP MODEL
@pytest.fixture(scope="module")
def model_run():
    from model.blocks import LoopParams
    from model.mash import ratios as modulator_ratios
    params = LoopParams.from_json(ROOT / "tests/cases/loop_params_tt.json")
    band = 14
    vlock = 0.857
    lag = lock.lag_estimate(params.pump, vlock)
    ratios = np.array(modulator_ratios(lock.N, lock.F_CODE, 26))
    run = {"ratios": ratios[:25], "lag_s": np.full(26, lag + lock.PHASE_STEP), "state_v": np.full(3, vlock)}
    simulate, settled = lock.model_simulator(params, band, run)
    return params, band, run, simulate, settled


@pytest.mark.parametrize("gain, fails", [(2.0, True), (0.5, True), (1.1, False)])
def test_pump_scaled_in_the_measured_loop(model_run, gain, fails):
    _, _, _, simulate, settled = model_run
    measured = settled + simulate(gain, lock.PHASE_STEP, 26)
    figures = lock.lockmeas.fit_model(measured, settled, simulate, lock.PHASE_STEP)
    assert figures["gain"] == pytest.approx(gain, rel=0.02)
    assert (figures["error_pct"] > 20) == fails


def test_scaled_pump_keeps_the_charge_balance(model_run):
    params = model_run[0]
    doubled = lock.scaled_pump(params, 2.0)
    assert doubled.pump.i_up_a == pytest.approx(2 * params.pump.i_up_a)
    assert lock.lag_estimate(doubled.pump, 0.857) == pytest.approx(lock.lag_estimate(params.pump, 0.857))
    assert params.pump.i_up_a[0] != doubled.pump.i_up_a[0]


def test_record_other_than_the_modulator_refused():
    with pytest.raises(BenchError):
        lock.modulator_ratios(30, np.array([8, 8, 8, 9, 9]))


# SOLVER LINES
def test_nodesets_name_the_bias_nodes_of_every_converter():
    lines = lock.converter_nodesets("xpll.", "xdivider.").splitlines()
    assert len(lines) == 3
    assert lines[0].startswith(".nodeset v(xpll.xdivider.xclock2.a)={vdd/2}")
    assert "v(xpll.xbuffer.vb)={vdd/2}" in lines[1]
    assert "v(xpll.xdummy.b)={vdd/2}" in lines[2]

import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import chain_check  # noqa: E402
import chain_sequence  # noqa: E402

VDD = 1.8
FIN = 1.6e9
PERIOD = 1 / FIN
EDGE = 20e-12
MOP_LEAD = 50e-12      # mop rises this long before the div edge
CELL2_DELAY = 1.5      # first armed clk2 rise after the edge, input periods
CELL3_DELAY = 2.5


def ramp(time, instants, levels, start_level):
    """Piecewise-constant logic signal with linear EDGE ramps."""
    value = np.full_like(time, start_level)
    level = start_level
    for instant, new_level in zip(instants, levels):
        share = np.clip((time - instant) / EDGE, 0.0, 1.0)
        value = value + (new_level - level) * share
        level = new_level
    return value


def pulses(time, rises, width, high=VDD, low=0.0):
    instants, levels = [], []
    for rise in rises:
        instants += [rise, rise + width]
        levels += [high, low]
    return ramp(time, instants, levels, low)


def synthetic_lane(ratios, lengths=None, settle=None, mid_level_at=None):
    """A lane whose k-th div period lasts lengths[k] input periods with ratios[k] applied in it."""
    lengths = list(ratios) if lengths is None else lengths
    settle = [120e-12] * len(ratios) if settle is None else settle
    first = 10 * PERIOD
    edges = first + PERIOD * np.concatenate([[0], np.cumsum(lengths)])
    time = np.arange(0, edges[-1] + 10 * PERIOD, PERIOD / 40)
    lane = {"time": time, "div": pulses(time, edges, PERIOD)}

    # ratio bits move after each edge, starting from the first ratio
    for weight, name in enumerate(chain_check.RATIO_BITS):
        bits = [(ratio >> weight) & 1 for ratio in ratios]
        instants = [edge + delay for edge, delay in zip(edges[:-1], settle)]
        lane[name] = ramp(time, instants[1:], [VDD * bit for bit in bits[1:]], VDD * bits[0])
    if mid_level_at is not None:
        lane["r2"] = np.where(np.abs(time - mid_level_at) < PERIOD, VDD / 2, lane["r2"])

    # cell 1 closes its latch on a fall of ckp - ckn 0.8 of a period after each edge, so the
    # phase that it closes opens 0.3 of a period after the edge
    phase = 0.8 * PERIOD
    lane["ckp"] = 0.8 + 0.2 * np.sin(2 * np.pi * FIN * (time - phase) + np.pi)
    lane["ckn"] = 1.6 - lane["ckp"]
    mop = pulses(time, edges - MOP_LEAD, PERIOD, high=0.3, low=-0.3)
    lane["mop"], lane["mon"] = mop / 2 + 1.5, -mop / 2 + 1.5

    # cells 2 and 3: armed clock rises at fixed delays after each edge, unarmed rises between
    for clock, swallow, delay in (("clk2", "sb2", CELL2_DELAY), ("clk3", "sb3", CELL3_DELAY)):
        armed = edges[:-1] + delay * PERIOD
        spare = edges[:-1] + (delay + 3) * PERIOD
        lane[clock] = pulses(time, np.sort(np.concatenate([armed, spare])), PERIOD / 2)
        lane[swallow] = VDD - pulses(time, armed - PERIOD / 4, PERIOD / 2)
    return lane


def expected_margin(settle):
    # div and the bits cross mid-rail half a ramp after their instants, the sine clock exactly on time
    earliest = min(0.3 * PERIOD - EDGE / 2, CELL2_DELAY * PERIOD, CELL3_DELAY * PERIOD)
    return earliest - max(settle)


SEQUENCE = [7, 8, 7, 14, 9, 12, 11, 7]


def test_known_sequence_reads_exact():
    result = chain_check.analyse_lane(synthetic_lane(SEQUENCE), FIN, SEQUENCE[1:-1], VDD)
    assert result["wrong"] == 0
    assert result["periods"] == len(SEQUENCE) - 2
    assert result["settle_margin"] == pytest.approx(expected_margin([120e-12]), abs=3e-12)
    assert result["sample"]["cell1"] == pytest.approx(0.3 * PERIOD - EDGE / 2, abs=3e-12)
    assert result["sample"]["cell2"] == pytest.approx(CELL2_DELAY * PERIOD, abs=3e-12)
    assert result["sample"]["cell3"] == pytest.approx(CELL3_DELAY * PERIOD, abs=3e-12)


def test_one_extra_input_period_is_caught():
    lengths = list(SEQUENCE)
    lengths[3] += 1
    result = chain_check.analyse_lane(synthetic_lane(SEQUENCE, lengths), FIN, SEQUENCE[1:-1], VDD)
    assert result["wrong"] == 1


def test_lost_cycles_at_a_crossing_are_caught():
    # 8, 8, 7, 8 read as 8, 8, 7, 4
    ratios = [8, 8, 8, 7, 8, 8]
    lengths = [8, 8, 8, 7, 4, 8]
    result = chain_check.analyse_lane(synthetic_lane(ratios, lengths), FIN, ratios[1:-1], VDD)
    assert result["wrong"] == 1


def test_swapped_edge_is_caught():
    lengths = list(SEQUENCE)
    lengths[1], lengths[2] = lengths[2], lengths[1]
    result = chain_check.analyse_lane(synthetic_lane(SEQUENCE, lengths), FIN, SEQUENCE[1:-1], VDD)
    assert result["wrong"] == 2


@pytest.mark.parametrize("late", [2, 5])
def test_latest_settle_sets_the_margin(late):
    settle = [120e-12] * len(SEQUENCE)
    settle[late] = 160e-12
    result = chain_check.analyse_lane(synthetic_lane(SEQUENCE, settle=settle), FIN, SEQUENCE[1:-1], VDD)
    assert result["settle_margin"] == pytest.approx(expected_margin(settle), abs=3e-12)
    assert result["settle"] == pytest.approx(160e-12, abs=3e-12)
    assert result["settle_margin"] > 0


def test_late_bits_give_a_negative_margin():
    settle = [120e-12] * len(SEQUENCE)
    settle[4] = 0.45 * PERIOD
    result = chain_check.analyse_lane(synthetic_lane(SEQUENCE, settle=settle), FIN, SEQUENCE[1:-1], VDD)
    assert result["settle_margin"] < 0


def test_bit_between_levels_fails():
    lane = synthetic_lane(SEQUENCE, mid_level_at=10 * PERIOD + 11.5 * PERIOD)
    with pytest.raises(chain_check.MeasurementError):
        chain_check.analyse_lane(lane, FIN, SEQUENCE[1:-1], VDD)


def test_sequence_not_played_fails():
    with pytest.raises(chain_check.MeasurementError):
        chain_check.analyse_lane(synthetic_lane(SEQUENCE), FIN, [9, 9, 9], VDD)


def write_lane(path, lane):
    names = ["time"] + list(chain_check.COLUMNS)
    header = ["time"] + [chain_check.COLUMNS[name] for name in chain_check.COLUMNS]
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in zip(*(lane[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_lane_file_round_trip(tmp_path):
    lane = synthetic_lane(SEQUENCE)
    write_lane(tmp_path / "chain_lane0", lane)
    read = chain_check.read_lane(str(tmp_path / "chain_lane0"))
    assert np.allclose(read["div"], lane["div"], atol=1e-6)


def test_missing_lane_file_fails(tmp_path):
    with pytest.raises(chain_check.MeasurementError):
        chain_check.read_lane(str(tmp_path / "chain_lane0"))


def test_garbled_lane_file_fails(tmp_path):
    write_lane(tmp_path / "chain_lane0", synthetic_lane(SEQUENCE))
    with open(tmp_path / "chain_lane0", "a") as handle:
        handle.write("1e-6 nan? 1.8\n")
    with pytest.raises(chain_check.MeasurementError):
        chain_check.read_lane(str(tmp_path / "chain_lane0"))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "chain_lane0"
    with open(path, "w") as handle:
        handle.write("time v(div)\n0 0\n1e-9 1.8\n")
    with pytest.raises(chain_check.MeasurementError):
        chain_check.read_lane(str(path))


def test_missing_lane_in_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("lane 0 at 6e+08 Hz written\nlane 1 at 7.5e+08 Hz written\n")
    with pytest.raises(chain_check.MeasurementError):
        chain_check.read_lanes(str(tmp_path / "run.log"))


def test_main_fails_without_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert chain_check.main([str(tmp_path)]) == 1


def test_main_fails_without_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert chain_check.main([str(tmp_path)]) == 1


def test_report_names_worst_and_clamp():
    base = {"periods": 65, "transitions": 64, "settle": 3e-10,
            "sample": {"cell1": 5e-10, "cell2": 9e-10, "cell3": 1.5e-9}}
    results = {6e8: dict(base, wrong=0, settle_margin=1e-9), 1.6e9: dict(base, wrong=2, settle_margin=-5e-11)}
    lines = chain_check.report(results)
    assert "wrong_periods = 2" in lines
    assert "wrong_periods_1p60ghz = 2" in lines
    assert "settle_margin_ps = -50.0" in lines


# SEQUENCE

def test_sequence_holds_every_transition_once():
    sequence = chain_sequence.eulerian_sequence()
    assert len(sequence) == 65
    pairs = list(zip(sequence, sequence[1:]))
    assert len(set(pairs)) == 64 == len(pairs)
    assert set(sequence) == set(range(7, 15))


def test_state_file_round_trip(tmp_path):
    path = tmp_path / "states.in"
    ratios = chain_sequence.player_sequence()
    path.write_text(chain_sequence.state_file_text(ratios))
    assert chain_sequence.read_state_file(str(path)) == ratios


def test_committed_state_file_is_current():
    path = os.path.join(ROOT, chain_check.STATE_FILE)
    assert chain_sequence.read_state_file(path) == chain_sequence.player_sequence()


def test_garbled_state_file_fails(tmp_path):
    path = tmp_path / "states.in"
    path.write_text("0 0s 1s 1s 1x 0 -> 1\n")
    with pytest.raises(ValueError):
        chain_sequence.read_state_file(str(path))

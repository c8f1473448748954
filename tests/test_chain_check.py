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
CONVERTER = 60e-12     # o leads clk2
MODULUS_DELAY = 40e-12 # clk2 fall to the move of mi1
MIT_DELAY = 100e-12    # mi1 to mit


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


def synthetic_lane(ratios, lengths=None, settle=None, bit0_settle=None, bit0_early=True, r1_lag=0.0,
                   mop_lead=MOP_LEAD, mid_level_at=None, mit_rise=None, mit_fall=None):
    """A lane whose k-th div period lasts lengths[k] input periods with ratios[k] applied in it.

    div is high for one input period. r3 and r2 move settle[k] after edge k, r1 r1_lag later. r0
    moves bit0_settle[k] after the falling edge of div in period k - 1, or after edge k itself if
    bit0_early is false. o is clk2 moved CONVERTER earlier. mi1 rises MODULUS_DELAY after the fall of
    the armed clk2 pulse in period k and falls after the spare one, and mit follows mi1 by mit_rise[k]
    and mit_fall[k].
    """
    mit_rise = [MIT_DELAY] * len(ratios) if mit_rise is None else mit_rise
    mit_fall = [MIT_DELAY] * len(ratios) if mit_fall is None else mit_fall
    lengths = list(ratios) if lengths is None else lengths
    settle = [120e-12] * len(ratios) if settle is None else settle
    bit0_settle = [120e-12] * len(ratios) if bit0_settle is None else bit0_settle
    first = 10 * PERIOD
    edges = first + PERIOD * np.concatenate([[0], np.cumsum(lengths)])
    time = np.arange(0, edges[-1] + 10 * PERIOD, PERIOD / 40)
    lane = {"time": time, "div": pulses(time, edges, PERIOD)}

    # ratio bits, starting from the first ratio
    for weight, name in enumerate(chain_check.RATIO_BITS):
        bits = [(ratio >> weight) & 1 for ratio in ratios]
        if weight == 0 and bit0_early:
            instants = [edge + PERIOD + delay for edge, delay in zip(edges[:-2], bit0_settle[1:])]
        elif weight == 0:
            instants = [edge + delay for edge, delay in zip(edges[1:-1], bit0_settle[1:])]
        else:
            lag = r1_lag if name == "r1" else 0.0
            instants = [edge + delay + lag for edge, delay in zip(edges[1:-1], settle[1:])]
        lane[name] = ramp(time, instants, [VDD * bit for bit in bits[1:]], VDD * bits[0])
    if mid_level_at is not None:
        name, instant = mid_level_at
        lane[name] = np.where(np.abs(time - instant) < PERIOD / 4, VDD / 2, lane[name])

    # cell 1 closes its latch on a fall of ckp - ckn 0.8 of a period after each edge, so the
    # phase that it closes opens 0.3 of a period after the edge
    phase = 0.8 * PERIOD
    lane["ckp"] = 0.8 + 0.2 * np.sin(2 * np.pi * FIN * (time - phase) + np.pi)
    lane["ckn"] = 1.6 - lane["ckp"]
    mop = pulses(time, edges - mop_lead, PERIOD, high=0.3, low=-0.3)
    lane["mop"], lane["mon"] = mop / 2 + 1.5, -mop / 2 + 1.5

    # cells 2 and 3: armed clock rises at fixed delays after each edge, unarmed rises between
    for clock, swallow, delay in (("clk2", "sb2", CELL2_DELAY), ("clk3", "sb3", CELL3_DELAY)):
        armed = edges[:-1] + delay * PERIOD
        spare = edges[:-1] + (delay + 3) * PERIOD
        lane[clock] = pulses(time, np.sort(np.concatenate([armed, spare])), PERIOD / 2)
        lane[swallow] = VDD - pulses(time, armed - PERIOD / 4, PERIOD / 2)

    # o, mi1 and mit around cell 2's clock
    armed = edges[:-1] + CELL2_DELAY * PERIOD
    output = pulses(time, np.sort(np.concatenate([armed, armed + 3 * PERIOD])) - CONVERTER, PERIOD / 2,
                    high=0.2, low=-0.2)
    lane["op"], lane["on"] = output / 2 + 1.5, -output / 2 + 1.5
    rises = armed + PERIOD / 2 + MODULUS_DELAY
    falls = rises + 3 * PERIOD
    lane["mi1"] = ramp(time, np.ravel(np.column_stack([rises, falls])), [VDD, 0.0] * len(rises), 0.0)
    lane["mit"] = ramp(time, np.ravel(np.column_stack([rises + mit_rise, falls + mit_fall])),
                       [VDD, 0.0] * len(rises), 0.0)
    return lane


# div, the bits and the TSPC clocks cross mid-rail half a ramp after their instants, the sine clock
# exactly on time, and every offset is taken from the div crossing
CELL1_OFFSET = 0.3 * PERIOD - EDGE / 2


def expected_upper_margin(settle):
    judged = settle[1:-1]
    return min(CELL2_DELAY, CELL3_DELAY) * PERIOD - max(judged)


def expected_bit0_margin(ratios, bit0_settle, lengths=None):
    """cell 1's instant after edge k less r0's crossing after the falling edge in period k - 1."""
    lengths = list(ratios) if lengths is None else lengths
    margins = [lengths[k - 1] * PERIOD - PERIOD - bit0_settle[k] + CELL1_OFFSET
               for k in range(1, len(ratios) - 1) if (ratios[k] ^ ratios[k - 1]) & 1]
    return min(margins)


SEQUENCE = [7, 8, 7, 14, 9, 12, 11, 7]
JUDGED = SEQUENCE[1:-1]
DEFAULT_SETTLE = [120e-12] * len(SEQUENCE)


def analyse(lane, expected=JUDGED):
    return chain_check.analyse_lane(lane, FIN, expected, VDD)


def test_known_sequence_reads_exact():
    result = analyse(synthetic_lane(SEQUENCE))
    assert result["wrong"] == 0
    assert result["periods"] == len(SEQUENCE) - 2
    assert result["upper_margin"] == pytest.approx(expected_upper_margin(DEFAULT_SETTLE), abs=3e-12)
    assert result["bit0_margin"] == pytest.approx(expected_bit0_margin(SEQUENCE, DEFAULT_SETTLE), abs=3e-12)
    assert result["settle_margin"] == pytest.approx(expected_upper_margin(DEFAULT_SETTLE), abs=3e-12)
    assert result["settle"] == pytest.approx(120e-12, abs=3e-12)
    assert result["bit0_settle"] == pytest.approx(120e-12, abs=3e-12)
    assert result["sample"]["cell1"] == pytest.approx(CELL1_OFFSET, abs=3e-12)
    assert result["sample"]["cell2"] == pytest.approx(CELL2_DELAY * PERIOD, abs=3e-12)
    assert result["sample"]["cell3"] == pytest.approx(CELL3_DELAY * PERIOD, abs=3e-12)


@pytest.mark.parametrize("mop_lead", [MOP_LEAD, -5e-12])
def test_cell1_instant_follows_the_mop_rise_of_its_own_edge(mop_lead):
    # mop may cross zero just after div crosses mid-rail when the converter switches early
    result = analyse(synthetic_lane(SEQUENCE, mop_lead=mop_lead))
    assert result["sample"]["cell1"] == pytest.approx(CELL1_OFFSET, abs=3e-12)
    assert result["bit0_margin"] == pytest.approx(expected_bit0_margin(SEQUENCE, DEFAULT_SETTLE), abs=3e-12)


def test_bit0_is_read_before_it_moves_to_the_next_period():
    # r0 holds the following period's bit after the falling edge, so a reading there would shift it
    lane = synthetic_lane(SEQUENCE)
    edges = chain_check.crossings(lane["time"], lane["div"], VDD / 2)
    falls = chain_check.crossings(lane["time"], lane["div"], VDD / 2, rising=False)
    assert chain_check.decode_ratios(lane, edges, falls[:-1], VDD) == SEQUENCE
    late = chain_check.read_bits(lane, ["r0"], falls[:-2] + PERIOD, VDD)
    assert late == [ratio & 1 for ratio in SEQUENCE[1:]]


def test_cell_taking_the_next_bit0_is_caught():
    # lengths follow r0 read after the falling edge, so every judged change of r0 gives one wrong period
    lengths = [(ratio & ~1) | (following & 1) for ratio, following in zip(SEQUENCE, SEQUENCE[1:] + SEQUENCE[-1:])]
    result = analyse(synthetic_lane(SEQUENCE, lengths))
    changes = sum(1 for ratio, length in zip(JUDGED, lengths[1:-1]) if ratio != length)
    assert changes == 5
    assert result["wrong"] == changes


def test_bit0_after_the_rising_edge_is_caught():
    # r0 loaded on the rising edge and settled after cell 1 took it, so cell 1 used the old bit
    bit0_settle = [250e-12] * len(SEQUENCE)
    lengths = [SEQUENCE[0]] + [(ratio & ~1) | (before & 1) for ratio, before in zip(SEQUENCE[1:], SEQUENCE)]
    result = analyse(synthetic_lane(SEQUENCE, lengths, bit0_settle=bit0_settle, bit0_early=False))
    assert result["wrong"] == 6
    assert result["bit0_margin"] == pytest.approx(CELL1_OFFSET - 250e-12, abs=3e-12)
    assert result["settle_margin"] < 0


def test_one_extra_input_period_is_caught():
    lengths = list(SEQUENCE)
    lengths[3] += 1
    assert analyse(synthetic_lane(SEQUENCE, lengths))["wrong"] == 1


def test_lost_cycles_at_a_crossing_are_caught():
    # 8, 8, 7, 8 read as 8, 8, 7, 4
    ratios = [8, 8, 8, 7, 8, 8]
    lengths = [8, 8, 8, 7, 4, 8]
    assert analyse(synthetic_lane(ratios, lengths), ratios[1:-1])["wrong"] == 1


def test_swapped_edge_is_caught():
    lengths = list(SEQUENCE)
    lengths[1], lengths[2] = lengths[2], lengths[1]
    assert analyse(synthetic_lane(SEQUENCE, lengths))["wrong"] == 2


@pytest.mark.parametrize("first, second", [(160e-12, 200e-12), (200e-12, 160e-12)])
def test_latest_upper_settle_sets_the_margin(first, second):
    settle = list(DEFAULT_SETTLE)
    settle[2], settle[5] = first, second
    result = analyse(synthetic_lane(SEQUENCE, settle=settle))
    assert result["upper_margin"] == pytest.approx(expected_upper_margin(settle), abs=3e-12)
    assert result["settle_margin"] == pytest.approx(expected_upper_margin(settle), abs=3e-12)
    assert result["settle"] == pytest.approx(200e-12, abs=3e-12)
    assert result["settle_margin"] > 0


@pytest.mark.parametrize("first, second", [(3.5e-9, 3.6e-9), (3.6e-9, 3.5e-9)])
def test_latest_bit0_settle_sets_the_margin(first, second):
    # r0 changes into periods 1 and 3, whose previous periods both last 7 input periods
    bit0_settle = list(DEFAULT_SETTLE)
    bit0_settle[1], bit0_settle[3] = first, second
    result = analyse(synthetic_lane(SEQUENCE, bit0_settle=bit0_settle))
    expected = expected_bit0_margin(SEQUENCE, bit0_settle)
    assert expected == pytest.approx(6 * PERIOD - 3.6e-9 + CELL1_OFFSET)
    assert result["bit0_margin"] == pytest.approx(expected, abs=3e-12)
    assert result["settle_margin"] == pytest.approx(expected, abs=3e-12)
    assert result["bit0_settle"] == pytest.approx(3.6e-9, abs=3e-12)
    assert result["upper_margin"] == pytest.approx(expected_upper_margin(DEFAULT_SETTLE), abs=3e-12)


def test_last_of_the_upper_bits_sets_the_settle():
    # r1 never moves alone, so the first crossing in a period would read 120 ps
    result = analyse(synthetic_lane(SEQUENCE, r1_lag=80e-12))
    assert result["settle"] == pytest.approx(200e-12, abs=3e-12)
    assert result["upper_margin"] == pytest.approx(CELL2_DELAY * PERIOD - 200e-12, abs=3e-12)


def test_late_upper_bits_give_a_negative_margin():
    settle = list(DEFAULT_SETTLE)
    settle[4] = 1.8 * PERIOD
    result = analyse(synthetic_lane(SEQUENCE, settle=settle))
    assert result["upper_margin"] == pytest.approx(-0.3 * PERIOD, abs=3e-12)
    assert result["settle_margin"] == pytest.approx(-0.3 * PERIOD, abs=3e-12)


def test_late_bit0_gives_a_negative_margin():
    # r0 for period 3 crosses 100 ps after cell 1 took it, still ahead of the reading
    bit0_settle = list(DEFAULT_SETTLE)
    bit0_settle[3] = 6 * PERIOD + CELL1_OFFSET + 100e-12
    result = analyse(synthetic_lane(SEQUENCE, bit0_settle=bit0_settle))
    assert result["bit0_margin"] == pytest.approx(-100e-12, abs=3e-12)
    assert result["settle_margin"] == pytest.approx(-100e-12, abs=3e-12)


# MODULUS SETUP

RISE_SETUP = 2.5 * PERIOD - CONVERTER - MODULUS_DELAY
FALL_SETUP = 3.5 * PERIOD - CONVERTER - MODULUS_DELAY   # shortest judged period, 7 input periods


def test_modulus_setup_reads_exact():
    result = analyse(synthetic_lane(SEQUENCE))
    assert result["mit_rise_setup"] == pytest.approx(RISE_SETUP - MIT_DELAY, abs=3e-12)
    assert result["mit_fall_setup"] == pytest.approx(FALL_SETUP - MIT_DELAY, abs=3e-12)
    assert result["mit_setup"] == pytest.approx(RISE_SETUP - MIT_DELAY, abs=3e-12)
    assert result["mit_delay"] == pytest.approx(MIT_DELAY, abs=3e-12)


@pytest.mark.parametrize("first, second", [(300e-12, 400e-12), (400e-12, 300e-12)])
def test_latest_mit_rise_sets_the_setup(first, second):
    mit_rise = [MIT_DELAY] * len(SEQUENCE)
    mit_rise[2], mit_rise[5] = first, second
    result = analyse(synthetic_lane(SEQUENCE, mit_rise=mit_rise))
    assert result["mit_setup"] == pytest.approx(RISE_SETUP - 400e-12, abs=3e-12)
    assert result["mit_delay"] == pytest.approx(400e-12, abs=3e-12)


@pytest.mark.parametrize("rise, fall", [(1.2e-9, 1.9e-9), (1.9e-9, 1.2e-9)])
def test_worse_of_rise_and_fall_sets_the_setup(rise, fall):
    mit_rise = [MIT_DELAY] * len(SEQUENCE)
    mit_fall = [MIT_DELAY] * len(SEQUENCE)
    mit_rise[3], mit_fall[2] = rise, fall
    result = analyse(synthetic_lane(SEQUENCE, mit_rise=mit_rise, mit_fall=mit_fall))
    assert result["mit_rise_setup"] == pytest.approx(RISE_SETUP - rise, abs=3e-12)
    assert result["mit_fall_setup"] == pytest.approx(FALL_SETUP - fall, abs=3e-12)
    expected = min(RISE_SETUP - rise, FALL_SETUP - fall)
    assert result["mit_setup"] == pytest.approx(expected, abs=3e-12)


@pytest.mark.parametrize("edge, late", [("rise", 150e-12), ("fall", 80e-12)])
def test_late_mit_reads_negative(edge, late):
    # mit misses its rise of o, and the next rise of o must not stand in
    delays = [MIT_DELAY] * len(SEQUENCE)
    delays[4 if edge == "rise" else 2] = (RISE_SETUP if edge == "rise" else FALL_SETUP) + late
    result = analyse(synthetic_lane(SEQUENCE, **{f"mit_{edge}": delays}))
    assert result[f"mit_{edge}_setup"] == pytest.approx(-late, abs=3e-12)
    assert result["mit_setup"] == pytest.approx(-late, abs=3e-12)


@pytest.mark.parametrize("name", ["mit", "mi1"])
def test_modulus_signal_that_never_moves_fails(name):
    lane = synthetic_lane(SEQUENCE)
    lane[name] = np.zeros_like(lane["time"])
    with pytest.raises(chain_check.MeasurementError):
        analyse(lane)


def test_upper_bit_between_levels_fails():
    lane = synthetic_lane(SEQUENCE, mid_level_at=("r2", 10 * PERIOD + 11 * PERIOD))
    with pytest.raises(chain_check.MeasurementError):
        analyse(lane)


def test_bit0_between_levels_fails():
    # halfway from edge 2 to the falling edge of div
    lane = synthetic_lane(SEQUENCE, mid_level_at=("r0", 10 * PERIOD + 15.5 * PERIOD + EDGE / 2))
    with pytest.raises(chain_check.MeasurementError):
        analyse(lane)


def test_bit0_that_never_moves_fails():
    ratios = [8, 8, 10, 14, 12, 8]
    with pytest.raises(chain_check.MeasurementError):
        analyse(synthetic_lane(ratios), ratios[1:-1])


def test_sequence_not_played_fails():
    with pytest.raises(chain_check.MeasurementError):
        analyse(synthetic_lane(SEQUENCE), [9, 9, 9])


def test_sequence_without_a_period_before_fails():
    # the first judged period needs the one before it for r0's window
    with pytest.raises(chain_check.MeasurementError):
        analyse(synthetic_lane(SEQUENCE), SEQUENCE[:-2])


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


@pytest.mark.parametrize("name", ["op", "on", "mi1", "mit"])
def test_missing_modulus_column_fails(tmp_path, name):
    lane = synthetic_lane(SEQUENCE)
    columns = dict(chain_check.COLUMNS)
    del columns[name]
    path = tmp_path / "chain_lane0"
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + list(columns.values())) + "\n")
        for row in zip(*(lane[key] for key in ["time"] + list(columns))):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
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
    base = {"periods": 65, "transitions": 64, "settle": 3e-10, "bit0_settle": 3.2e-10,
            "sample": {"cell1": 5e-10, "cell2": 9e-10, "cell3": 1.5e-9}, "mit_delay": 1.2e-10}
    results = {
        6e8: dict(base, wrong=0, settle_margin=1e-9, upper_margin=1e-9, bit0_margin=2e-9,
                  mit_setup=-2e-10, mit_rise_setup=-2e-10, mit_fall_setup=1e-9),
        1.6e9: dict(base, wrong=2, settle_margin=-5e-11, upper_margin=6e-10, bit0_margin=-5e-11,
                    mit_setup=3e-10, mit_rise_setup=4e-10, mit_fall_setup=3e-10),
        1.3e9: dict(base, wrong=1, settle_margin=-7e-11, upper_margin=-7e-11, bit0_margin=1e-10,
                    mit_setup=1e-10, mit_rise_setup=1e-10, mit_fall_setup=5e-10),
    }
    lines = chain_check.report(results)
    assert "wrong_periods = 3" in lines
    assert "wrong_periods_1p60ghz = 2" in lines
    assert "wrong_periods_1p30ghz = 1" in lines
    assert "settle_margin_ps = -50.0" in lines
    assert "upper_margin_ps = 600.0" in lines
    assert "bit0_margin_ps = -50.0" in lines
    assert "mit_setup_ps = 300.0" in lines
    assert "mit_rise_setup_ps = 400.0" in lines
    assert "mit_fall_setup_ps = 300.0" in lines
    assert "mit_setup_0p60ghz_ps = -200.0" in lines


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

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import switch_pulses as sp  # noqa: E402

VDD = 1.8
STEP = 5e-12


# WAVEFORM BUILDERS
def logic_figures(table):
    return sp.evaluate_logic(sp.logic_signals(table))


def reset_figures(table):
    return sp.evaluate_resets(sp.logic_signals(table))


def trapezoid(edges, stop, edge_time=40e-12, start_high=False):
    """Piecewise-linear wave that toggles at the given 50 % instants."""
    times = [0.0]
    values = [VDD if start_high else 0.0]
    level = start_high
    for instant in edges:
        times += [instant - edge_time / 2, instant + edge_time / 2]
        values += [values[-1], 0.0 if level else VDD]
        level = not level
    times.append(stop)
    values.append(values[-1])
    grid = np.arange(0.0, stop, STEP)
    return grid, np.interp(grid, times, values)


def clock_edges(period, start, stop, high=None):
    high = period / 2 if high is None else high
    edges = []
    t = start
    while t + period < stop:
        edges += [t, t + high]
        t += period
    return edges


LOGIC_COLUMNS = ("v(arrb)", "v(selb)", "v(enb)", "v(clk_pllb)", "v(clk_ref)", "v(srstb)")


def write_table(path, time, arr, sel, supply=VDD, logic=None):
    logic = logic or logic_run()
    with open(path, "w") as handle:
        handle.write(" time v(arr) v(sel) v(vdd_sp) " + " ".join(LOGIC_COLUMNS) + "\n")
        columns = [time, arr, sel, np.full_like(time, supply)]
        columns += [np.interp(time, logic["time"], logic[name]) for name in LOGIC_COLUMNS]
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# SWITCH UNDER PLL_CTRL
PLL_PERIOD = 0.8e-9
STOP_LAST_RISE = 60e-9 + 0.1e-9      # last PLL rise before the stop
RESET_START = 200e-9
RESET_ROUND = 70e-9
RESET_AT = 10e-9                     # from the start of a round to the PLL rise before the reset
RESET_PHASES = (0.1, 0.3, 0.5, 0.7, 0.9)


def logic_run(short_pulse=False, phases=10, no_reference=False, sel_low_at_stop=False,
              reset_phases=RESET_PHASES, cut=None, hold=30e-9, dips=False, released=True,
              unlocked_round=None, late_pll_round=None, reference_rounds=None):
    """Reference from 2 ns, a PLL clock stopped after 60.1 ns, ten en falls at known phases, resets in lock.

    The spine end carries the reference from 12 ns, the PLL clock from 30 ns
    to its stop, and the reference again from the rise at 92 ns. From 200 ns
    each round of 70 ns carries the PLL clock, falls into a reset at the given
    phase 10 ns into the round, and carries the reference from the first
    reference rise 15 ns after the reset. cut maps a round to (kind, width):
    "after" makes the first PLL pulse after the reset that wide and the last,
    "straddle" does the same to the pulse in progress at the reset, "before"
    shortens a pulse 3 ns before the reset, and "reference" adds a pulse 7 ns
    after the reference is back. "pair" takes two widths, a high and the low
    after it, that start at the first PLL rise after the reset.
    """
    stop = RESET_START + len(reset_phases) * RESET_ROUND
    cut = cut or {}
    ref_edges = clock_edges(10e-9, 2e-9, stop)
    ref_rises = np.array(ref_edges[::2])
    pll_edges = clock_edges(PLL_PERIOD, 20.1e-9, STOP_LAST_RISE + 0.85e-9)
    pll_edges += clock_edges(PLL_PERIOD, 100.1e-9, stop)
    pll_rises = np.array(clock_edges(PLL_PERIOD, 100.1e-9, stop)[::2])
    out_edges = clock_edges(10e-9, 12e-9, 30e-9)
    out_edges += [t for t in clock_edges(PLL_PERIOD, 20.1e-9, STOP_LAST_RISE + 0.85e-9) if t > 30.5e-9]
    if not no_reference:
        out_edges += clock_edges(10e-9, 92e-9, RESET_START - 3e-9)
    if short_pulse:
        out_edges = sorted(out_edges + [65e-9, 65.3e-9])
    en_edges = []
    for k in range(phases):
        fall = 100.1e-9 + 8 * k * PLL_PERIOD + (k / phases) * PLL_PERIOD + 0.02e-9
        en_edges += [fall, fall + 2e-9]
    sel_edges = [25e-9, 80e-9] if not sel_low_at_stop else [25e-9, 55e-9]
    rst_edges = [5e-9]

    for k, phase in enumerate(reset_phases):
        base = RESET_START + k * RESET_ROUND
        reset = pll_rises[pll_rises >= base + RESET_AT][0] + phase * PLL_PERIOD
        kind, width = cut.get(k, (None, None))
        first = reset - 1.5e-9 if k == late_pll_round else base + 1e-9
        rises = pll_rises[(pll_rises >= first) & (pll_rises <= reset + 1e-9)]
        if kind in ("after", "pair"):
            rises = pll_rises[(pll_rises >= first) & (pll_rises <= reset + PLL_PERIOD)]
        for rise in rises:
            high = PLL_PERIOD / 2
            if kind == "after" and rise == rises[-1]:
                high = width
            if kind == "straddle" and rise < reset < rise + high:
                high = width
            if kind == "before" and reset - 3.4e-9 < rise < reset - 2.6e-9:
                high = width
            if kind == "pair" and rise == rises[-1]:
                out_edges += [rise, rise + width[0], rise + sum(width), rise + sum(width) + PLL_PERIOD / 2]
                break
            out_edges += [rise, rise + high]
            if kind == "straddle" and high == width:
                break
        if reference_rounds is None or k in reference_rounds:
            following = ref_rises[(ref_rises >= reset + 15e-9) & (ref_rises + 6e-9 < base + RESET_ROUND - 1e-9)]
            on = following[0] + 0.4e-9
            for rise in following:
                out_edges += [rise + 0.4e-9, rise + 5.4e-9]
            if kind == "reference":
                out_edges += [on + 7e-9, on + 7e-9 + width]
        if k != unlocked_round:
            sel_edges += [base + 0.5e-9, reset + 0.3e-9]
        release = reset + hold
        rst_edges += [reset] + ([release] if released or k < len(reset_phases) - 1 else [])
        if dips:
            en_edges += [reset + 0.3e-9, reset + 0.75e-9]
        en_edges += [release + 6.3e-9, base + RESET_ROUND - 3e-9]

    run = {}
    run["time"], run["v(arrb)"] = trapezoid(sorted(out_edges), stop)
    _, run["v(selb)"] = trapezoid(sel_edges, stop)
    _, run["v(enb)"] = trapezoid(en_edges, stop, start_high=True)
    _, run["v(clk_pllb)"] = trapezoid(pll_edges, stop)
    _, run["v(clk_ref)"] = trapezoid(ref_edges, stop)
    _, run["v(srstb)"] = trapezoid(rst_edges, stop)
    run["v(vdd_sp)"] = np.full_like(run["time"], VDD)
    return run


def test_logic_known_run():
    figures = logic_figures(logic_run())
    # the stop is half a period after the last rise, the reference returns at 92 ns
    assert figures["stopped_ref_ns"] == pytest.approx(92 - 60.1 - 0.4, abs=0.01)
    assert figures["disable_phases"] == 10
    # the shortest pulse is the reference's 5 ns before the PLL takes over at 30.5 ns
    assert figures["logic_min_pulse_ps"] == pytest.approx(400.0, abs=1)


def test_logic_en_falls_of_resets_left_out():
    # en falls after each release, and with dips at each reset too, all with the PLL clock running
    for dips in (False, True):
        assert logic_figures(logic_run(dips=dips))["disable_phases"] == 10


def test_logic_short_pulse_caught():
    figures = logic_figures(logic_run(short_pulse=True))
    assert figures["logic_min_pulse_ps"] == pytest.approx(300.0, abs=1)


def test_logic_phases_of_en_falls():
    phases = sp.disable_phases(np.array([10.1e-9, 10.5e-9, 30e-9]), np.arange(0, 20e-9, 1e-9) + 0.05e-9, 1e-9)
    assert phases == pytest.approx([0.05, 0.45])


def test_distinct_phases():
    assert sp.distinct_phases([]) == 0
    assert sp.distinct_phases([0.1, 0.11, 0.5]) == 2
    assert sp.distinct_phases([0.5, 0.11, 0.1]) == 2
    assert sp.distinct_phases([0.005, 0.995, 0.5]) == 2
    assert sp.distinct_phases([0.1 * k for k in range(10)]) == 10


def test_logic_too_few_phases_fail():
    with pytest.raises(sp.DataError):
        logic_figures(logic_run(phases=9))


def test_logic_no_reference_after_stop():
    # without the reference the figure runs to the end of the run, past any bound
    figures = logic_figures(logic_run(no_reference=True))
    assert figures["stopped_ref_ns"] > 130


def test_logic_sel_low_at_stop_fails():
    with pytest.raises(sp.DataError):
        logic_figures(logic_run(sel_low_at_stop=True))


# PULSE MEASUREMENT
def test_known_pulse_train():
    time, voltage = trapezoid(clock_edges(1e-9, 2e-9, 20e-9, high=0.4e-9), 20e-9)
    widths = [width for _, width, _ in sp.pulses(time, voltage, VDD / 2)]
    highs = [width for _, width, high in sp.pulses(time, voltage, VDD / 2) if high]
    lows = [width for _, width, high in sp.pulses(time, voltage, VDD / 2) if not high]
    assert highs == pytest.approx([0.4e-9] * len(highs), abs=1e-13)
    assert lows == pytest.approx([0.6e-9] * len(lows), abs=1e-13)
    assert sp.shortest(sp.pulses(time, voltage, VDD / 2))[1] == pytest.approx(0.4e-9, abs=1e-13)
    assert len(widths) == len(highs) + len(lows)


def test_short_pulse_caught():
    edges = clock_edges(0.82e-9, 1e-9, 10e-9)
    edges += [10.5e-9, 10.62e-9]
    edges += [t + 11e-9 for t in clock_edges(0.82e-9, 0, 8e-9)]
    time, voltage = trapezoid(edges, 20e-9)
    start, width, high = sp.shortest(sp.pulses(time, voltage, VDD / 2))
    assert width == pytest.approx(120e-12, abs=1e-13)
    assert high
    assert start == pytest.approx(10.5e-9, abs=1e-13)


@pytest.mark.parametrize("order", ["high_first", "low_first"])
def test_worst_in_both_orders(order):
    # a 300 ps high and a 200 ps low pulse, in either order, must give 200 ps low
    if order == "high_first":
        edges = [2e-9, 2.3e-9, 2.5e-9, 3.5e-9]
    else:
        edges = [2e-9, 3e-9, 3.2e-9, 4.2e-9, 4.5e-9]
    time, voltage = trapezoid(edges, 6e-9)
    _, width, high = sp.shortest(sp.pulses(time, voltage, VDD / 2))
    assert width == pytest.approx(200e-12, abs=1e-13)
    assert not high


def test_falling_edge_interpolated():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    voltage = np.array([0.0, VDD, VDD, 0.0, 0.0])
    instants, rising = sp.crossings(time, voltage, VDD / 2)
    assert instants == pytest.approx([0.5e-9, 2.5e-9])
    assert list(rising) == [True, False]


def test_no_pulse_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(sp.DataError):
        sp.shortest(sp.pulses(time, np.zeros_like(time), VDD / 2))


# WHOLE FILE
def handover_run(break_one=False):
    """Select toggles every 40 ns, the spine end follows after 30 ns."""
    stop = RESET_START + len(RESET_PHASES) * RESET_ROUND
    sel_edges = [20e-9, 60e-9, 100e-9, 140e-9]
    out_edges = clock_edges(10e-9, 2e-9, 50e-9)
    out_edges += clock_edges(0.82e-9, 50e-9, 90e-9)
    out_edges += clock_edges(10e-9, 92e-9, 130e-9)
    if break_one:
        out_edges += clock_edges(10e-9, 130e-9, 170e-9)
    else:
        out_edges += clock_edges(0.82e-9, 130e-9, 170e-9)
    out_edges += clock_edges(10e-9, 172e-9, stop)
    time, arr = trapezoid(out_edges, stop)
    _, sel = trapezoid(sel_edges, stop, start_high=False)
    return time, arr, sel


def test_whole_file(tmp_path):
    time, arr, sel = handover_run()
    write_table(tmp_path / sp.DATA_FILE, time, arr, sel)
    figures = sp.evaluate(sp.load(str(tmp_path / sp.DATA_FILE)))
    assert figures["min_pulse_ps"] == pytest.approx(410.0, abs=0.5)
    assert figures["handovers"] == 4
    assert figures["missed_handovers"] == 0
    assert sp.main(["switch_pulses", str(tmp_path)]) == 0


def test_missing_logic_column_fails(tmp_path):
    time, arr, sel = handover_run()
    path = tmp_path / sp.DATA_FILE
    with open(path, "w") as handle:
        handle.write(" time v(arr) v(sel) v(vdd_sp)\n")
        for row in zip(time, arr, sel, np.full_like(time, VDD)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    assert sp.main(["switch_pulses", str(tmp_path)]) == 1


def test_missed_handover_counted(tmp_path):
    time, arr, sel = handover_run(break_one=True)
    write_table(tmp_path / sp.DATA_FILE, time, arr, sel)
    figures = sp.evaluate(sp.load(str(tmp_path / sp.DATA_FILE)))
    assert figures["missed_handovers"] == 1


def test_missing_file_fails(tmp_path):
    assert sp.main(["switch_pulses", str(tmp_path)]) == 1


def test_garbled_line_fails(tmp_path):
    time, arr, sel = handover_run()
    path = tmp_path / sp.DATA_FILE
    write_table(path, time, arr, sel)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert sp.main(["switch_pulses", str(tmp_path)]) == 1


def test_repeated_times_keep_the_last_row(tmp_path):
    path = tmp_path / sp.DATA_FILE
    path.write_text(" time v(arr)\n 1e-9 0.1\n 2e-9 0.2\n 2e-9 0.3\n 2e-9 0.4\n 3e-9 0.5\n")
    table = sp.load(str(path))
    assert list(table["time"]) == [1e-9, 2e-9, 3e-9]
    assert list(table["v(arr)"]) == [0.1, 0.4, 0.5]


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / sp.DATA_FILE
    path.write_text(" time v(arr)\n 1e-9 0.1\n 3e-9 0.2\n 2e-9 0.3\n 4e-9 0.4\n")
    with pytest.raises(sp.DataError):
        sp.load(str(path))


def test_short_row_fails(tmp_path):
    time, arr, sel = handover_run()
    path = tmp_path / sp.DATA_FILE
    write_table(path, time, arr, sel)
    lines = path.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sp.DataError):
        sp.load(str(path))


def test_missing_column_fails(tmp_path):
    path = tmp_path / sp.DATA_FILE
    path.write_text(" time v(out)\n0 0\n1e-9 1.8\n2e-9 0\n")
    with pytest.raises(sp.DataError):
        sp.evaluate(sp.load(str(path)))


# RESETS IN LOCK
def test_resets_known_run():
    figures = reset_figures(logic_run())
    assert figures["resets"] == 5
    assert figures["reset_phases"] == 5
    # every pulse from the reset to the reference is a whole PLL half period
    assert figures["reset_min_pulse_ps"] == pytest.approx(400.0, abs=1)


def test_reset_cut_pulse_after_the_reset():
    figures = reset_figures(logic_run(cut={2: ("after", 0.27e-9)}))
    assert figures["reset_min_pulse_ps"] == pytest.approx(270.0, abs=1)


def test_reset_cut_pulse_that_started_before_the_reset():
    # the pulse rises 0.08 ns before the reset and ends 0.2 ns after it
    figures = reset_figures(logic_run(cut={0: ("straddle", 0.28e-9)}))
    assert figures["reset_min_pulse_ps"] == pytest.approx(280.0, abs=1)


@pytest.mark.parametrize("first, second", [(0.3e-9, 0.25e-9), (0.25e-9, 0.3e-9)])
def test_reset_worst_round_in_both_orders(first, second):
    figures = reset_figures(logic_run(cut={1: ("after", first), 3: ("after", second)}))
    assert figures["reset_min_pulse_ps"] == pytest.approx(250.0, abs=1)


@pytest.mark.parametrize("high, low", [(0.3e-9, 0.2e-9), (0.2e-9, 0.3e-9)])
def test_reset_worst_pulse_in_both_orders(high, low):
    figures = reset_figures(logic_run(cut={4: ("pair", (high, low))}))
    assert figures["reset_min_pulse_ps"] == pytest.approx(200.0, abs=1)


def test_reset_window_leaves_out_pulses_before_and_after():
    # a pulse ended 2.6 ns before the reset, another 7 ns after the reference is back
    for cut, logic_ps in (({1: ("before", 0.15e-9)}, 150.0), ({3: ("reference", 0.1e-9)}, 100.0)):
        run = logic_run(cut=cut)
        assert logic_figures(run)["logic_min_pulse_ps"] == pytest.approx(logic_ps, abs=1)
        assert reset_figures(run)["reset_min_pulse_ps"] == pytest.approx(400.0, abs=1)


@pytest.mark.parametrize("phases", [(0.1, 0.3, 0.5, 0.7), (0.1, 0.3, 0.5, 0.7, 0.705), (0.01, 0.3, 0.5, 0.7, 0.995)])
def test_reset_too_few_phases_fail(phases):
    with pytest.raises(sp.DataError, match="phases"):
        reset_figures(logic_run(reset_phases=phases))


def test_reset_phases_spread():
    figures = reset_figures(logic_run(reset_phases=(0.0, 0.2, 0.4, 0.6, 0.8, 0.95)))
    assert figures["reset_phases"] == 6


@pytest.mark.parametrize("broken", [{"unlocked_round": 2}, {"late_pll_round": 1}, {"released": False},
                                    {"reference_rounds": (0, 1, 2, 3)}, {"hold": 25e-9},
                                    {"reset_phases": ()}])
def test_reset_bad_run_fails(broken):
    with pytest.raises(sp.DataError):
        reset_figures(logic_run(**broken))


def test_reset_never_released_fails_logic_too():
    with pytest.raises(sp.DataError):
        logic_figures(logic_run(released=False))


def test_reset_figures_printed(tmp_path, capsys):
    time, arr, sel = handover_run()
    write_table(tmp_path / sp.DATA_FILE, time, arr, sel, logic=logic_run(cut={2: ("after", 0.27e-9)}))
    assert sp.main(["switch_pulses", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "reset_min_pulse_ps = 270.00" in printed
    assert "resets = 5" in printed
    assert "reset_phases = 5" in printed


def test_missing_reset_column_fails(tmp_path):
    time, arr, sel = handover_run()
    path = tmp_path / sp.DATA_FILE
    write_table(path, time, arr, sel)
    lines = [" ".join(line.split()[:-1]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    assert sp.main(["switch_pulses", str(tmp_path)]) == 1


def test_garbled_reset_value_fails(tmp_path):
    time, arr, sel = handover_run()
    path = tmp_path / sp.DATA_FILE
    write_table(path, time, arr, sel)
    lines = path.read_text().splitlines()
    fields = lines[-200].split()
    fields[-1] = "nan"
    lines[-200] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert sp.main(["switch_pulses", str(tmp_path)]) == 1

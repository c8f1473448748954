import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import switch_pulses as sp  # noqa: E402

VDD = 1.8
STEP = 5e-12


# WAVEFORM BUILDERS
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


def write_table(path, time, arr, sel, supply=VDD):
    with open(path, "w") as handle:
        handle.write(" time v(arr) v(sel) v(vdd_sp)\n")
        for row in zip(time, arr, sel, np.full_like(time, supply)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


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
    stop = 200e-9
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

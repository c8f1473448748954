import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "logic")]

from harness import CaseError, ClosedLoop  # noqa: E402

REF = 10e-9


def edges(div_lag=2e-9, cycles=400, drop=(), extra=()):
    loop = ClosedLoop.__new__(ClosedLoop)
    loop.ref_times = [REF * k for k in range(cycles)]
    divs = [REF * k + div_lag for k in range(cycles) if k not in drop]
    divs += [REF * k + 6e-9 for k in extra]
    loop.div_times = sorted(divs)
    return loop


# WINDOW COUNTS
def test_steady_lag_counts_64():
    loop = edges()
    assert [loop.window_count(end) for end in range(100, 300, 64)] == [64, 64, 64, 64]


def test_missing_and_extra_edges_move_their_own_window():
    # the window ending at edge 200 holds div edges between reference edges 134 and 198
    assert edges(drop=[150]).window_count(200) == 63
    assert edges(drop=[150]).window_count(264) == 64
    assert edges(extra=[150, 151]).window_count(200) == 66
    assert edges(drop=[198]).window_count(200) == 64
    assert edges(drop=[197]).window_count(200) == 63
    assert edges(drop=[134]).window_count(200) == 63
    assert edges(drop=[133]).window_count(200) == 64


def test_edge_on_the_sampling_instant_counts_in_the_next_window():
    loop = edges(div_lag=0.0)
    assert loop.window_count(200) == 64
    loop.div_times.remove(198 * REF)
    assert loop.window_count(200) == 64
    assert loop.window_count(264) == 63


# WINDOW SCHEDULE
def test_windows_end_four_and_64_edges_after_the_release():
    loop = edges()
    ends = list(loop.window_ends(10 * REF))
    assert ends[:3] == [78, 142, 206]
    assert ends[-1] < len(loop.ref_times)


def test_release_off_the_reference_grid_fails():
    with pytest.raises(CaseError):
        list(edges().window_ends(10.5 * REF))

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.blocks import BenchError, figures, run_deck  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# An RC charged by a ramp crosses 0.5 V near 6 ns; the deck stops there and
# runs on for 5 ns, as the settling run does after locked rises.
DECK = """stop and resume
v1 a 0 pwl(0 0 10n 1)
r1 a b 1k
c1 b 0 1p
.save v(b)
.control
set num_threads=1
stop when v(b) > {threshold}
tran 10p 40n
let first_stop = time[length(time) - 1]
echo "first_stop = $&first_stop"
if first_stop < 39n
  delete all
  let hold_end = first_stop + 5n
  stop when time > $&hold_end
  resume
end
let run_end = time[length(time) - 1]
echo "run_end = $&run_end"
wrdata {vector}.txt v({vector})
quit
.endc
.end
"""


def test_requested_stop_and_resume_pass(tmp_path):
    output = run_deck(tmp_path, "pause", DECK.format(threshold=0.5, vector="b"), pauses=True)
    found = figures(output, ["first_stop", "run_end"])
    assert found["first_stop"] == pytest.approx(6.0e-9, abs=0.1e-9)
    assert found["run_end"] == pytest.approx(found["first_stop"] + 5e-9, abs=0.1e-9)
    assert float((tmp_path / "b.txt").read_text().splitlines()[-1].split()[0]) == pytest.approx(11.0e-9, abs=0.1e-9)


def test_condition_never_met_runs_once_to_the_end(tmp_path):
    output = run_deck(tmp_path, "full", DECK.format(threshold=2, vector="b"), pauses=True)
    assert figures(output, ["run_end"])["run_end"] == pytest.approx(40e-9)
    assert output.count("Initial Transient Solution") == 1


def test_pause_is_a_failure_unless_asked_for(tmp_path):
    with pytest.raises(BenchError):
        run_deck(tmp_path, "pause", DECK.format(threshold=0.5, vector="b"))


def test_other_faults_still_fail_with_pauses(tmp_path):
    with pytest.raises(BenchError):
        run_deck(tmp_path, "missing", DECK.format(threshold=0.5, vector="nowhere"), pauses=True)


def test_stop_inside_a_step_is_still_the_requested_pause():
    from model.blocks import requested_pause
    lines = ["9 : condition met: stop  when v(locked_a) > 0.9", "doAnalyses: Too many iterations without convergence",
             "", "tran simulation interrupted"]
    assert requested_pause(lines, 3)
    assert not requested_pause(["doAnalyses: Too many iterations without convergence", "tran simulation interrupted"], 1)

import shutil
import subprocess

import pytest

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# A sine through an RC into a one-transistor inverter. The halt loop is the one of the duty and
# chain benches: count rises of the output in the points so far, and resume in chunks of points
# until the wanted rise is in.
DECK = """halt test
v1 a 0 sin(0 1 1.03g)
r1 a b 1k
c1 b 0 100f
m1 c b 0 0 nm w=1u l=0.2u
r2 vd c 20k
vd vd 0 1.8
.model nm nmos level=1 vto=0.3 kp=1e-4
.control
set num_threads=1
tran 7p 10n 0 7p
wrdata whole v(c)
destroy all
let points = 0
let rises = 0
let halted = 0
let tcheck = 0
let tnow = 0
{first_stop}
tran 7p 10n 0 7p
let halted = 1
while halted > 0
  delete all
  let above = v(c) - 0.9
  let points = length(above)
  let crossed = (above[1,points-1] ge 0)*(above[0,points-2] lt 0)
  let rises = mean(crossed)*(points - 1)
  let tnow = time[points-1]
  let halted = 0
  if (rises < {wanted} - 0.5) & (tnow < 10n - 3.5p)
    let halted = 1
    let tcheck = points + 40
    stop after $&tcheck
    resume
  end
end
meas tran wanted when v(c)=0.9 rise={wanted}
echo "rises = $&rises"
echo "points = $&points"
wrdata halted v(c)
quit
.endc
.end
"""


def run(tmp_path, first_stop="stop after 300", wanted=7):
    deck = tmp_path / "halt.sp"
    deck.write_text(DECK.format(first_stop=first_stop, wanted=wanted))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = {}
    for line in done.stdout.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[1] == "=" and fields[0] in ("rises", "points", "wanted"):
            values[fields[0]] = float(fields[2])
    whole = (tmp_path / "whole").read_text().splitlines()
    halted = (tmp_path / "halted").read_text().splitlines()
    return values, whole, halted


def test_halted_run_keeps_the_points_of_the_whole_run(tmp_path):
    values, whole, halted = run(tmp_path)
    assert len(halted) < len(whole) * 0.8
    assert halted == whole[:len(halted)]
    assert values["points"] == len(halted)


def test_rise_count_agrees_with_the_measure(tmp_path):
    values, whole, halted = run(tmp_path, wanted=7)
    assert values["rises"] == 7
    assert "wanted" in values
    last_time = float(halted[-1].split()[0])
    assert values["wanted"] < last_time < values["wanted"] + 41 * 7e-12


def test_run_goes_to_its_end_when_the_rise_never_comes(tmp_path):
    values, whole, halted = run(tmp_path, wanted=40)
    assert halted == whole
    assert values["rises"] < 40


def test_stop_on_time_moves_the_points(tmp_path):
    # This is why the benches count points: a stop on time adds a breakpoint.
    values, whole, halted = run(tmp_path, first_stop="stop when time > 3.0001n")
    assert halted != whole[:len(halted)]

import bisect
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.mash import Mash11, ratios, read_record  # noqa: E402

RTL = ROOT / "rtl" / "mash11.sv"
TESTBENCH = ROOT / "tests" / "mash11_tb.sv"


from benches.modulator import SCHEDULE, vectors, write_vectors  # noqa: E402


def tool(name):
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} not found on PATH")
    return found


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    out = tmp_path_factory.mktemp("mash11") / "mash11_tb.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(out),
                    str(RTL), str(TESTBENCH)], check=True)
    return out


def replay(testbench, path):
    result = subprocess.run([tool("vvp"), "-n", str(testbench), f"+vectors={path}"],
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


# MODEL
def test_model_integer_setting_is_constant():
    assert ratios(11, 0, 500) == [11] * 500


def test_model_known_sequence():
    # expected values stepped through both accumulators from reset
    assert ratios(8, 0x8000, 8) == [8, 8, 9, 9, 8, 8, 9, 9]
    assert ratios(8, 0xC000, 8) == [8, 8, 10, 8, 9, 9, 8, 10]


def test_model_mean_and_range():
    for n, f in [(8, 0x1999), (12, 0xFFFF), (9, 0x0001), (10, 0x8001)]:
        sequence = ratios(n, f, 20000)
        y = [r - n for r in sequence]
        assert set(y) <= {-1, 0, 1, 2}
        assert abs(sum(y) - len(y) * f / 65536) < 3
    assert min(ratios(8, 0x1999, 2000)) == 7
    assert max(ratios(12, 0xFFFF, 2000)) == 14


def test_model_restart_clears_residue():
    fractional = [0x051F] * 3000 + [0] * 3000
    cleared = ratios(8, fractional, 6000, restarts=[3000])
    assert cleared[3000:] == [8] * 3000
    kept = ratios(8, fractional, 6000)
    assert set(kept[3000:]) == {7, 8, 9}


def test_model_rejects_bad_setting():
    with pytest.raises(ValueError):
        ratios(8, 0x10000, 4)
    with pytest.raises(ValueError):
        ratios(16, 0, 4)


# RTL AGAINST MODEL
def test_rtl_matches_model(testbench, tmp_path):
    rows = vectors()
    path = tmp_path / "vectors.txt"
    write_vectors(path, rows)
    code, log = replay(testbench, path)
    assert code == 0, log
    assert f"MASH11 PASS {len(rows)} cycles" in log, log
    assert "FAIL" not in log


def test_rtl_catches_wrong_reference(testbench, tmp_path):
    rows = vectors()
    index = 9000
    rst_n, restart, n, f, ratio = rows[index]
    rows[index] = (rst_n, restart, n, f, ratio ^ 1)
    path = tmp_path / "vectors.txt"
    write_vectors(path, rows)
    code, log = replay(testbench, path)
    assert code != 0 and "MASH11 FAIL 1 errors" in log, log


def test_rtl_catches_garbled_reference(testbench, tmp_path):
    path = tmp_path / "vectors.txt"
    write_vectors(path, vectors())
    text = path.read_text().splitlines()
    text[500] = "1 0 8 zz 8"
    path.write_text("\n".join(text) + "\n")
    code, log = replay(testbench, path)
    assert code != 0 and "PASS" not in log, log


def test_rtl_catches_truncated_reference(testbench, tmp_path):
    path = tmp_path / "vectors.txt"
    write_vectors(path, vectors())
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:-100]) + "\n")
    code, log = replay(testbench, path)
    assert code != 0 and "PASS" not in log, log


def test_rtl_catches_missing_reference(testbench, tmp_path):
    code, log = replay(testbench, tmp_path / "absent.txt")
    assert code != 0 and "PASS" not in log, log


# CO-SIMULATION
DECK = ROOT / "benches" / "bringup" / "cosim_mash.sp"
COSIM_VVP = ROOT / "build" / "rtl" / "mash11_cosim.vvp"
VDD = 1.8
MAX_STEP = 20e-12
BRIDGE_DELAY = 1e-12
EDGES = 40


def kit_header():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    models = pdk / "libs.tech" / "combined" / "sky130.lib.spice"
    cells = pdk / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    for path in (models, cells):
        if not path.exists():
            pytest.fail(f"missing kit file {path}")
    return [f".lib {models} tt", f".include {cells}", f".param vdd={VDD}", ".temp 27"]


@pytest.fixture(scope="module")
def cosim(tmp_path_factory):
    COSIM_VVP.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(COSIM_VVP),
                    str(ROOT / "rtl" / "mash11_cosim.sv"), str(RTL)], check=True)

    # models and cells go in after the title line and $ROOT is resolved,
    # as the sign-off tool does, and the run writes into its own folder
    run = tmp_path_factory.mktemp("cosim")
    lines = DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    deck = run / "cosim_mash.sp"
    deck.write_text("\n".join(lines[:1] + kit_header() + lines[1:]) + "\n")
    result = subprocess.run([tool("ngspice"), "-b", str(deck)], cwd=run,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    return run, log


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    assert len(found) == 1, f"{name} not printed once"
    return float(found[0])


def test_cosim_record_times_follow_div_edges(cosim):
    run, log = cosim
    assert figure(log, "div_edges") == EDGES
    edges = [figure(log, f"div_edge_{k}") for k in range(1, EDGES + 1)]
    times, _ = read_record(run / "mash11_ratio.txt")
    assert len(times) == EDGES

    # the adc_bridge reports an edge at the first time point past the threshold
    lags = [t - edge for t, edge in zip(times, edges)]
    assert min(lags) >= 0
    assert max(lags) <= MAX_STEP + BRIDGE_DELAY


def test_cosim_record_matches_model(cosim):
    run, log = cosim
    release = figure(log, "reset_release_s")
    times, values = read_record(run / "mash11_ratio.txt")
    held = [v for t, v in zip(times, values) if t < release]
    running = [v for t, v in zip(times, values) if t >= release]
    assert held == [8] * len(held) and len(held) == 2
    assert running == ratios(8, 0x1999, len(running))
    assert 7 in running and 9 in running


def test_cosim_ratio_nodes_carry_record(cosim):
    run, _ = cosim
    times, values = read_record(run / "mash11_ratio.txt")
    nodes = (run / "cosim_mash_nodes.txt").read_text().splitlines()
    table = [[float(v) for v in line.split()] for line in nodes]
    time = [row[0] for row in table]

    # ratio bits 4 ns after each edge, r3 first as in the deck
    for edge_time, ratio in zip(times, values):
        index = bisect.bisect_left(time, edge_time + 4e-9)
        assert index < len(table), "node table ends early"
        row = table[index]
        bits = [row[column] > VDD / 2 for column in (3, 5, 7, 9)]
        level = sum(bit << (3 - position) for position, bit in enumerate(bits))
        assert level == ratio, f"edge at {edge_time}: nodes {level}, record {ratio}"


def test_record_reader_rejects_bad_input(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("5.0e-09 8\n1.5e-08 9\n")
    assert read_record(good) == ([5.0e-09, 1.5e-08], [8, 9])
    for text in ["5.0e-09 8\n1.5e-08\n", "5.0e-09 8\n1.5e-08 x\n",
                 "1.5e-08 8\n5.0e-09 9\n", "5.0e-09 3\n", ""]:
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(ValueError):
            read_record(bad)
    with pytest.raises(FileNotFoundError):
        read_record(tmp_path / "absent.txt")

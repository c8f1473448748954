import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import cml_sizing  # noqa: E402

CASES = ROOT / "tests" / "cases" / "cml_sizing"


# PAPER EQUATIONS IN CLOSED FORM
def test_self_oscillation_divide_by_2():
    # alpha = 1, R = 400 Ohm, C = 30 fF: sin 90 / (cos 90 + 1) / RC = 8.333e10 rad/s
    omega = cml_sizing.self_oscillation(1.0, 400.0, 30e-15, n=2)
    assert omega / (2 * math.pi) == pytest.approx(13.263e9, rel=1e-3)


def test_self_oscillation_divide_by_4_and_alpha():
    # sin 45 / (cos 45 + 1) = 0.41421, and alpha = 0.5 at n = 2 halves the frequency
    omega = cml_sizing.self_oscillation(1.0, 400.0, 30e-15, n=4)
    assert omega / (2 * math.pi) == pytest.approx(5.494e9, rel=1e-3)
    half = cml_sizing.self_oscillation(0.5, 400.0, 30e-15, n=2)
    assert half / (2 * math.pi) == pytest.approx(6.631e9, rel=1e-3)


def test_loop_gain():
    # (2 mS cos 90 + 3 mS) 400 = 1.2, and (2 mS cos 45 + 3 mS) 400 = 1.7657
    assert cml_sizing.loop_gain(2e-3, 3e-3, 400.0, n=2) == pytest.approx(1.2, rel=1e-6)
    assert cml_sizing.loop_gain(2e-3, 3e-3, 400.0, n=4) == pytest.approx(1.7657, rel=1e-4)


def test_v_omin():
    # 0.5 sqrt(2 * 670 uA / (300 uA/V2 * 100)) = 105.7 mV, and gm/ID = 10 gives 100 mV
    assert cml_sizing.v_omin_square_law(670e-6, 300e-6, 100.0) == pytest.approx(0.10567, rel=1e-3)
    assert cml_sizing.v_omin(10.0) == pytest.approx(0.1)


def test_locking_phases_free_circle():
    # I_OSC = 1 + j (45 deg), |I_inj| = |I_OSC| / 2, so the phase swings by asin(0.5) = 30 deg
    low, high = cml_sizing.locking_phases(1.0, 1.0, math.sqrt(2) / 2, 0.0, n=2)
    assert math.degrees(low) == pytest.approx(15.0, abs=0.1)
    assert math.degrees(high) == pytest.approx(75.0, abs=0.1)
    start, stop = cml_sizing.locking_range(low, high, 400.0, 30e-15)
    assert stop - start == pytest.approx(3.4641 / (400.0 * 30e-15), rel=2e-3)
    assert start < stop


def test_locking_phases_cut_by_v_omin():
    # real(I_T) >= 0.9 cuts the circle at y = 1.7, atan(1.7 / 0.9) = 62.10 deg; the low side keeps 15 deg
    low, high = cml_sizing.locking_phases(1.0, 1.0, math.sqrt(2) / 2, 0.9, n=2)
    assert math.degrees(high) == pytest.approx(62.10, abs=0.1)
    assert math.degrees(low) == pytest.approx(15.0, abs=0.1)


def test_locking_phases_unequal_pairs_both_orders():
    # I_Na and I_Da swapped move phi_0 from atan(0.5) to atan(2)
    low_a, high_a = cml_sizing.locking_phases(2.0, 1.0, 0.1, 0.0)
    low_b, high_b = cml_sizing.locking_phases(1.0, 2.0, 0.1, 0.0)
    assert (low_a + high_a) / 2 == pytest.approx(math.atan(0.5), abs=0.01)
    assert (low_b + high_b) / 2 == pytest.approx(math.atan(2.0), abs=0.01)


def test_no_locking_when_swing_unreachable():
    assert cml_sizing.locking_phases(1.0, 1.0, 0.1, 5.0) is None


def test_interpolation_known_answer():
    points = [{"id_per_w": 1e-6, "gm_id": 20.0}, {"id_per_w": 1e-4, "gm_id": 10.0}]
    assert cml_sizing.at_density(points, 1e-5, "gm_id") == pytest.approx(15.0)
    assert cml_sizing.density_at(points, "gm_id", 15.0) == pytest.approx(1e-5, rel=1e-6)
    with pytest.raises(cml_sizing.TableError):
        cml_sizing.at_density(points, 1e-3, "gm_id")


# WHOLE SCRIPT
def test_design_point_passes(capsys):
    assert cml_sizing.main(["--tables", str(CASES), "--design-only"]) == 0
    out = capsys.readouterr().out
    assert "headroom ss" in out and "headroom ff" in out
    assert "OUT OF HEADROOM" not in out


def test_swing_beyond_threshold_is_flagged(capsys):
    assert cml_sizing.main(["--tables", str(CASES), "--design-only", "--swing", "0.9"]) == 1
    captured = capsys.readouterr()
    assert "OUT OF HEADROOM" in captured.out
    assert "swing out of headroom at ss" in captured.err


def test_swing_below_floor_is_flagged(capsys):
    assert cml_sizing.main(["--tables", str(CASES), "--design-only", "--swing", "0.12"]) == 1
    assert "OUT OF HEADROOM" in capsys.readouterr().out


def test_garbled_table_fails(tmp_path, capsys):
    for name in ("mos_tt.csv", "mos_ss.csv", "mos_ff.csv", "resistor.csv"):
        shutil.copy(CASES / name, tmp_path / name)
    lines = (tmp_path / "mos_ss.csv").read_text().splitlines()
    fields = lines[5].split(",")
    fields[5] = "1.2.3"
    lines[5] = ",".join(fields)
    (tmp_path / "mos_ss.csv").write_text("\n".join(lines) + "\n")
    assert cml_sizing.main(["--tables", str(tmp_path), "--design-only"]) == 2
    assert "not a number" in capsys.readouterr().err


def test_missing_column_and_file_fail(tmp_path):
    text = (CASES / "resistor.csv").read_text().replace("ohms", "ohm")
    (tmp_path / "resistor.csv").write_text(text)
    with pytest.raises(cml_sizing.TableError):
        cml_sizing.read_csv(tmp_path / "resistor.csv", cml_sizing.RESISTOR_FIELDS)
    with pytest.raises(cml_sizing.TableError):
        cml_sizing.read_csv(tmp_path / "mos_tt.csv", cml_sizing.MOS_FIELDS)

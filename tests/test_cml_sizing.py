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


# MEASURED FIGURES FROM A SYNTHETIC OP POINT
# Every device has 2 fF of gate-drain and 6 fF of gate-source capacitance with overlaps, 1 fF gate-bulk
# and 3 fF of drain junction. A latch node then carries 5 fF from its data device's drain, 3 + 2 * 2 fF
# from its regenerative drain, 1 + 6 + 2 * 2 fF from its regenerative gate and 1 + 6 + 2 fF from the
# next latch's data gate, 32 fF in all. With 137.5 fF of MIM, 0.5 fF at the load's end and 30 fF of
# wiring it holds 200 fF.
DEVICE_CAPS = {"cgs": -4e-15, "cgd": 0.0, "cgb": -1e-15, "cgso": 2e-15, "cgdo": 2e-15, "cgbo": 0.0,
               "capbd": 3e-15, "capbs": 3e-15}
BIAS = {
    "xd": (100e-6, 2e-3),    # data pair, gm/ID 20
    "xn": (150e-6, 2e-3),    # regenerative pair
    "xc": (200e-6, 0.8e-3),  # data tail, gm/ID 4
    "xl": (300e-6, 1.5e-3),  # regenerative tail, gm/ID 5
}


def synthetic_values(**changes):
    ports, devices = cml_sizing.read_cell(CASES / "cell.sp")
    wanted = cml_sizing.quantities(ports, devices)
    values = {}
    for name in wanted:
        device, _, parameter = name.rpartition("_")
        if name.startswith("v_"):
            values[name] = 1.6  # 250 uA in 800 Ohm below 1.8 V
        elif parameter in DEVICE_CAPS:
            values[name] = DEVICE_CAPS[parameter]
        elif parameter in ("id", "gm"):
            values[name] = BIAS[device[:2]][parameter == "gm"]
        elif parameter == "c":
            values[name] = 137.5e-15
        else:
            values[name] = 0.5e-15
    values.update(changes)
    return ports, devices, wanted, values


def op_text(values):
    return "".join(f"{name} = {value:.6e}\n" for name, value in values.items())


def test_measured_figures_known_answer():
    ports, devices, wanted, values = synthetic_values()
    row = cml_sizing.corner_figures(devices, cml_sizing.parse_op(op_text(values), wanted), 1.8)
    assert row["r"] == pytest.approx(800.0, rel=1e-4)
    assert row["i_ss1"] == pytest.approx(200e-6) and row["i_ss2"] == pytest.approx(300e-6)
    assert row["swing"] == pytest.approx(0.4, rel=1e-4)
    assert row["node_c"] == pytest.approx(200e-15, rel=1e-6)
    # eq. 14 at n = 2: 2 mS * 800 Ohm
    assert row["gm_r"] == pytest.approx(1.6, rel=1e-4)
    # eq. 7 at n = 2 is alpha / RC, 0.6667 / 160 ps
    assert row["f_osc"] == pytest.approx(0.66315e9, rel=1e-4)
    # V_Omin = sqrt(2) / 20 = 70.7 mV, so real(I_T) >= 88.4 uA never cuts the circle, whose real part
    # falls to 113.9 uA. I_OSC = 2 / pi (300 + 200 j) uA at atan(2 / 3) = 33.69 deg, and
    # I_inj = |0.7125 / 2 * 190.99 + 0.57 / 2 * 127.32 j| = 77.11 uA turns it by asin(77.11 / 229.54)
    # = 19.63 deg. The input range is 2 tan(phi) / (2 pi R C).
    spread = math.asin(77.111e-6 / 229.537e-6)
    centre = math.atan(2 / 3)
    assert row["f_in_low"] == pytest.approx(math.tan(centre - spread) / (math.pi * 160e-12), rel=3e-3)
    assert row["f_in_high"] == pytest.approx(math.tan(centre + spread) / (math.pi * 160e-12), rel=3e-3)
    assert row["f_in_low"] == pytest.approx(0.4982e9, rel=3e-3)
    assert row["f_in_high"] == pytest.approx(2.671e9, rel=3e-3)
    assert row["flags"] == []



def test_measured_v_omin_cuts_the_high_edge():
    # Data pair at gm/ID 10: V_Omin = sqrt(2) / 10 = 141.4 mV, and real(I_T) >= 176.78 uA cuts the circle
    # at y = 127.32 + sqrt(77.11^2 - 14.21^2) = 203.11 uA, atan(203.11 / 176.78) = 48.97 deg.
    changes = {f"xd{index}{side}_gm": 1e-3 for index in (1, 2) for side in "ab"}
    ports, devices, wanted, values = synthetic_values(**changes)
    row = cml_sizing.corner_figures(devices, values, 1.8)
    assert row["v_omin"] == pytest.approx(0.14142, rel=1e-4)
    assert row["f_in_high"] == pytest.approx(math.tan(math.atan(203.11 / 176.78)) / (math.pi * 160e-12), rel=3e-3)
    assert row["f_in_low"] == pytest.approx(0.4982e9, rel=3e-3)

def test_measured_flags():
    # The regenerative gm at 1.5 mS gives gm R = 1.2 in both latches.
    weak = {f"xn{index}{side}_gm": 1.5e-3 for index in (1, 2) for side in "ab"}
    ports, devices, wanted, values = synthetic_values(**weak)
    row = cml_sizing.corner_figures(devices, values, 1.8)
    assert row["gm_r"] == pytest.approx(1.2, rel=1e-4)
    assert row["flags"] == ["gm*R below 1.4"]
    # 600 fF a node moves the whole range down to 0.166 to 0.890 GHz.
    mims = {f"xc{index}{side}_c": 537.5e-15 for index in (1, 2) for side in "ab"}
    ports, devices, wanted, values = synthetic_values(**mims)
    row = cml_sizing.corner_figures(devices, values, 1.8)
    assert row["f_in_high"] == pytest.approx(0.8903e9, rel=3e-3)
    assert row["flags"] == ["range misses 0.75 to 1.3 GHz"]


def test_weaker_latch_is_taken_in_both_orders():
    # One latch at 3 mS, the other at 2 mS: gm R is 1.6 whichever latch is the weak one.
    for strong in (1, 2):
        changes = {f"xn{strong}{side}_gm": 3e-3 for side in "ab"}
        ports, devices, wanted, values = synthetic_values(**changes)
        assert cml_sizing.corner_figures(devices, values, 1.8)["gm_r"] == pytest.approx(1.6, rel=1e-4)


def test_node_capacitance_counts_cross_coupling_twice():
    ports, devices, wanted, values = synthetic_values()
    base = cml_sizing.node_capacitance_measured(devices, values, "q1p", "q1n")
    values["xn1a_cgdo"] += 1e-15
    # XN1A's gate is on q1p and its drain on q1n
    assert cml_sizing.node_capacitance_measured(devices, values, "q1p", "q1n") - base == pytest.approx(2e-15)
    values["xd2a_cgdo"] += 1e-15
    # XD2A's drain is on another latch
    assert cml_sizing.node_capacitance_measured(devices, values, "q1p", "q1n") - base == pytest.approx(3e-15)


def test_worst_pick_in_both_orders():
    first = {"corner": "a", "gm_r": 1.2, "f_in_low": 0.6e9, "f_in_high": 3.0e9}
    second = {"corner": "b", "gm_r": 1.5, "f_in_low": 0.8e9, "f_in_high": 2.0e9}
    third = {"corner": "c", "gm_r": 1.9, "f_in_low": 0.7e9, "f_in_high": 1.5e9}
    for rows in ([first, second, third], [third, second, first]):
        picks = cml_sizing.worst(rows)
        assert picks["gm_r"]["corner"] == "a"
        assert picks["f_in_low"]["corner"] == "b"
        assert picks["f_in_high"]["corner"] == "c"
    with pytest.raises(cml_sizing.OpError):
        cml_sizing.worst([])


# MISSING OR GARBLED OP POINT
def test_op_line_missing_fails():
    ports, devices, wanted, values = synthetic_values()
    del values["xn1b_gm"]
    with pytest.raises(cml_sizing.OpError, match="misses xn1b_gm"):
        cml_sizing.parse_op(op_text(values), wanted)


@pytest.mark.parametrize("line, message", [
    ("xn1b_gm = 1.2.3", "not a number"),
    ("xn1b_gm = nan", "not finite"),
    ("Error: no such vector xn1b_gm", "unparsed"),
    ("xn1a_gm = 2e-3", "twice"),
])
def test_op_garbled_fails(line, message):
    ports, devices, wanted, values = synthetic_values()
    del values["xn1b_gm"]
    with pytest.raises(cml_sizing.OpError, match=message):
        cml_sizing.parse_op(op_text(values) + line + "\n", wanted)


def test_unbalanced_latch_fails():
    ports, devices, wanted, values = synthetic_values(xn1a_id=100e-6, xn1b_id=200e-6)
    with pytest.raises(cml_sizing.OpError, match="regenerative pair not balanced"):
        cml_sizing.corner_figures(devices, values, 1.8)


def test_cell_without_regenerative_pair_fails(tmp_path):
    text = (CASES / "cell.sp").read_text().replace("XN1B q1p q1n sn1", "XN1B q1p mi sn1")
    (tmp_path / "cell.sp").write_text(text)
    ports, devices = cml_sizing.read_cell(tmp_path / "cell.sp")
    with pytest.raises(cml_sizing.OpError, match="regenerative pair"):
        cml_sizing.latch_devices(devices, ("q1p", "q1n"))


def test_cell_missing_fails(tmp_path, capsys):
    with pytest.raises(cml_sizing.OpError):
        cml_sizing.read_cell(tmp_path / "cell.sp")
    (tmp_path / "cell.sp").write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(cml_sizing.OpError, match="no subcircuit"):
        cml_sizing.read_cell(tmp_path / "cell.sp")
    assert cml_sizing.main(["--tables", str(CASES), "--cell", str(tmp_path / "none.sp")]) == 2
    assert "none.sp: missing" in capsys.readouterr().err


# CORNER MODELS
def test_crossings_from_the_limits():
    corners = cml_sizing.read_corners()
    assert corners["ff_hot_1v89"] == {**corners["ff_hot"], "vdd": 1.89}
    assert corners["ss_cold"]["temp"] == -40 and corners["ss_cold"]["passives"] == corners["ss"]["passives"]
    assert corners["ss_rc_low"]["process"] == "ss" and corners["ss_rc_low"]["passives"] == "low"


def test_crossing_without_its_corner_fails(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(cml_sizing.OpError, match="no corner ff_hot"):
        cml_sizing.read_corners(tmp_path / "limits.toml")


def test_passive_corner_swapped_in(tmp_path):
    for name in ("parameters_fet_ss", "parameters_res_nom", "parameters_res_low", "res_low__cap_low"):
        (tmp_path / f"{name}.spice").write_text("")
    library = tmp_path / "kit.lib.spice"
    library.write_text(".lib ss\n.param corner_factor=1\n.include parameters_fet_ss.spice\n"
                       ".include parameters_res_nom.spice\n.include res_typical__cap_typical.spice\n.endl ss\n")
    lines = cml_sizing.model_lines("ss", "low", library)
    assert lines == [".param corner_factor=1", f".include {tmp_path}/parameters_fet_ss.spice",
                     f".include {tmp_path}/parameters_res_low.spice", f".include {tmp_path}/res_low__cap_low.spice"]
    with pytest.raises(cml_sizing.OpError, match="missing"):
        cml_sizing.model_lines("ss", "typ", library)
    with pytest.raises(cml_sizing.OpError, match="no section ff"):
        cml_sizing.model_lines("ff", "low", library)


# CELL OP POINT IN NGSPICE
def test_cell_op_point_at_tt():
    corners = cml_sizing.read_corners()
    row, = cml_sizing.measure_corners(["tt"], corners)
    assert 300 < row["r"] < 3000
    assert row["i_ss1"] < row["i_ss2"]
    assert 50e-15 < row["node_c"] < 1e-12
    assert 1.0 < row["gm_r"] < 5.0
    assert 0 < row["f_in_low"] < row["f_in_high"]


def test_unknown_vector_fails_in_ngspice(tmp_path):
    corners = cml_sizing.read_corners()
    ports, devices = cml_sizing.read_cell()
    wanted = cml_sizing.quantities(ports, devices)
    wanted["xc1a_c"] = "@c.xdut.xc1a.nothing[capacitance]"
    with pytest.raises(cml_sizing.OpError, match="no such device"):
        cml_sizing.run_op(corners["tt"], ports, wanted, tmp_path, "tt")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_measured_cell_is_the_one_simulated(tmp_path):
    # latch 1 with half its load resistance must change the R read, so the given cell is the one simulated
    text = (cml_sizing.CELL).read_text().replace("XR1A vdd q1p vss sky130_fd_pr__res_high_po w=1.41 l=2.5",
                                                  "XR1A vdd q1p vss sky130_fd_pr__res_high_po w=2.82 l=2.5")
    text = text.replace("XR1B vdd q1n vss sky130_fd_pr__res_high_po w=1.41 l=2.5",
                        "XR1B vdd q1n vss sky130_fd_pr__res_high_po w=2.82 l=2.5")
    assert "w=2.82" in text
    (tmp_path / "cell.sp").write_text(text)
    corners = cml_sizing.read_corners()
    product, = cml_sizing.measure_corners(["tt"], corners)
    halved, = cml_sizing.measure_corners(["tt"], corners, tmp_path / "cell.sp")
    assert halved["r"] != pytest.approx(product["r"], rel=0.05)

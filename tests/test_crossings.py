import os
import sys
import tomllib

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import crossings  # noqa: E402

CORNERS = [
    {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
    {"name": "ss", "process": "ss", "vdd": 1.71, "temp": 125, "res": "high", "cap": "high"},
    {"name": "ff", "process": "ff", "vdd": 1.89, "temp": -40, "res": "low", "cap": "low"},
]


def by_name(corners):
    return {corner["name"]: corner for corner in corners}


def test_crossings_from_the_corners():
    found = by_name(crossings.crossing_corners(CORNERS))
    assert found["ss_cold"] == {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"}
    assert found["ff_hot_lowvdd"] == {"name": "ff_hot_lowvdd", "process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"}
    assert found["ff_hot"]["vdd"] == 1.89 and found["ff_hot"]["temp"] == 125
    assert found["ss_rc_low"] == {"name": "ss_rc_low", "process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"}
    assert found["ff_rc_high"] == {"name": "ff_rc_high", "process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"}


def test_corner_order_does_not_matter():
    assert crossings.crossing_corners(CORNERS) == crossings.crossing_corners(list(reversed(CORNERS)))


def test_missing_fast_corner_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.crossing_corners(CORNERS[:2])


def test_written_configuration(tmp_path, monkeypatch):
    limits = tmp_path / "signoff" / "x.limits.toml"
    limits.parent.mkdir()
    limits.write_text(
        'kind = "models"\nkit = "sky130"\n\n[models]\nno_liberty = "none"\n\n'
        + "".join(crossings.corner_text(corner) + "\n" for corner in CORNERS)
        + '[[spec]]\nname = "duty"\nfigure = "duty.duty_pct"\nmin = 47\nsamples = 16\n'
        + 'corners = ["tt", "ss", "ff"]\nreason = "every corner"\n')
    source = tmp_path / "signoff" / "x.toml"
    source.write_text('include = "signoff/x.limits.toml"\n\n[[bench]]\nname = "duty"\ndeck = "benches/duty.sp"\n')
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    text, corners = crossings.crossing_config("signoff/x.toml")
    settings = tomllib.loads(text)
    assert [corner["name"] for corner in settings["corner"]] == [corner["name"] for corner in corners]
    assert "tt" not in {corner["name"] for corner in settings["corner"]}
    row = settings["spec"][0]
    assert "corners" not in row and row["samples"] == 16 and row["min"] == 47
    assert settings["bench"][0]["deck"] == "benches/duty.sp" and "include" not in settings


def test_configuration_without_include_fails(tmp_path, monkeypatch):
    source = tmp_path / "x.toml"
    source.write_text('[[bench]]\nname = "duty"\ndeck = "benches/duty.sp"\n')
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    with pytest.raises(crossings.CrossingError):
        crossings.crossing_config("x.toml")


def test_row_lines_read(tmp_path):
    log = tmp_path / "ss_cold.log"
    log.write_text(
        "$ signoff sim x\n"
        "divider ss_cold: tk=1e-09..2e-09, fin_min_ghz=0.24295, fin_max_ghz=2.292\n"
        "row divider_low, met on the schematic: 0.242946 GHz (at most 0.75) at ss_cold\n"
        "row divider_high, missed on the schematic: 1.2 GHz (at least 1.3) at ss_cold\n"
        "exit 1\n")
    result = crossings.read_log(log)
    assert result["figures"] == {"fin_min_ghz": "0.24295", "fin_max_ghz": "2.292"}
    assert result["rows"]["divider_low"][0] == "met on the schematic"
    assert result["rows"]["divider_high"][0] == "missed on the schematic"
    assert result["exit"] == 1


def test_cut_log_is_an_error(tmp_path):
    log = tmp_path / "ff_hot.log"
    log.write_text("$ signoff sim x\n")
    assert crossings.read_log(log)["errors"]
    assert crossings.read_log(tmp_path / "absent.log")["errors"] == ["not run"]

import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("vco_drift", ROOT / "benches" / "vco_drift.py")
vco_drift = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vco_drift)

HEADER = "* run at tt\n.include models.spice\n.temp 27\n.param vdd=1.8\n.include cells.spice\n"


class Model(vco_drift.Corner):
    """Bands 2.5 % apart, 0.62 GHz at band 0, with KVCO/f of 0.25 per volt, scaled by a drift per condition."""

    def __init__(self, drift=None):
        super().__init__(None, HEADER, "cells.spice")
        self.drift = drift or {}
        self.runs = 0

    def frequencies(self, condition, band, volts):
        self.runs += 1
        scale = self.drift.get(condition, 1.0)
        return [scale * 0.62e9 * 1.025 ** band * math.exp(0.25 * (v - vco_drift.preset_v(condition))) for v in volts]


def test_header_takes_condition():
    text = vco_drift.condition_header(HEADER, -40, 1.71)
    assert ".temp -40\n" in text
    assert ".param vdd=1.71\n" in text
    assert ".temp 27" not in text


def test_header_without_temperature_fails():
    with pytest.raises(vco_drift.BenchError):
        vco_drift.condition_header(HEADER.replace(".temp 27\n", ""), 125, 1.89)


def test_header_with_two_supplies_fails():
    with pytest.raises(vco_drift.BenchError):
        vco_drift.condition_header(HEADER + ".param vdd=1.8\n", 125, 1.89)


def test_preset_follows_supply():
    assert vco_drift.preset_v((27.0, 1.8)) == pytest.approx(0.85)
    assert vco_drift.preset_v((27.0, 1.71)) == pytest.approx(0.8075)


def test_nearest_band_chosen():
    model = Model()
    condition = (27.0, 1.8)
    # Band 19 runs 0.62 * 1.025 ** 19 = 0.9941 GHz and band 20 1.0190 GHz at the preset.
    assert model.choose_band(condition, 1.0e9) == 19
    assert model.choose_band(condition, 1.015e9) == 20


def test_band_search_from_either_side():
    for scale, band in ((0.9, 24), (1.12, 15)):
        model = Model({(27.0, 1.8): scale})
        found = model.choose_band((27.0, 1.8), 1.0e9)
        assert found == band
        here = scale * 0.62e9 * 1.025 ** found
        for other in (found - 1, found + 1):
            assert abs(here - 1.0e9) <= abs(scale * 0.62e9 * 1.025 ** other - 1.0e9)


def test_control_voltage_known_answer():
    model = Model()
    condition = (27.0, 1.8)
    target = 0.62e9 * 1.025 ** 19 * math.exp(0.25 * 0.2)
    assert model.control_voltage(condition, 19, target) == pytest.approx(1.05, abs=1e-6)
    target = 0.62e9 * 1.025 ** 19 * math.exp(-0.25 * 0.3)
    assert model.control_voltage(condition, 19, target) == pytest.approx(0.55, abs=1e-6)


def test_control_voltage_extrapolates_past_window():
    model = Model()
    target = 0.62e9 * 1.025 ** 19 * math.exp(0.25 * 0.55)
    assert model.control_voltage((27.0, 1.8), 19, target) == pytest.approx(1.4, abs=1e-6)


def test_falling_band_fails():
    class Falling(Model):
        def frequencies(self, condition, band, volts):
            return [1.0e9 - 1e8 * v for v in volts]
    with pytest.raises(vco_drift.BenchError):
        Falling().control_voltage((27.0, 1.8), 10, 0.95e9)


def test_margin_from_drift_both_ways(monkeypatch):
    # Hot runs 4 % fast, so a band chosen cold needs a lower vctrl when hot, and the reverse.
    hot = {(125.0, 1.71): 1.04, (125.0, 1.89): 1.04}
    model = Model(hot)
    monkeypatch.setattr(vco_drift, "Corner", lambda *args: model)
    chosen, results, drifts = vco_drift.measure(None, HEADER, "cells.spice")
    assert len(results) == 4 * 3 * 3
    for (start, end, target), band, vctrl, margin in results:
        expected = vco_drift.preset_v(end) + math.log(target / (hot.get(end, 1.0) * 0.62e9 * 1.025 ** band)) / 0.25
        assert vctrl == pytest.approx(expected, abs=1e-6)
        assert margin == pytest.approx(1e3 * min(expected - 0.5, 1.2 - expected), abs=1e-3)
        if start[0] == -40 and end[0] == 125:
            assert vctrl < vco_drift.preset_v(end)
        if start[0] == 125 and end[0] == -40:
            assert vctrl > vco_drift.preset_v(end)
    assert max(drifts, key=abs) == pytest.approx(4.0, abs=0.01)


def test_drift_lowers_margin(monkeypatch):
    margins = []
    for scale in (1.0, 1.06):
        model = Model({(125.0, 1.71): scale, (125.0, 1.89): scale})
        monkeypatch.setattr(vco_drift, "Corner", lambda *args, model=model: model)
        _, results, _ = vco_drift.measure(None, HEADER, "cells.spice")
        margins.append(min(result[3] for result in results))
    assert margins[1] < margins[0] - 150


def test_main_without_corner_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert vco_drift.main() != 0

import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("vco_post", ROOT / "benches" / "vco_post.py")
vco_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vco_post)

# Bands 2.5 % apart, each spanning 0.93 to 1.07 of its centre. The overlap of b and b+1 is
# (1.07 - 0.93 * 1.025) / 0.14 of band b's span, 83.39 %.
EXPECTED_SHARE = 100 * (1.07 - 0.93 * 1.025) / 0.14

# Raising band b's bottom by 5 % leaves (1.07 - 0.93 * 1.025 * 1.05) of overlap with band b-1,
# over band b's own shortened span (1.07 - 0.93 * 1.05) * 1.025, 72.09 %.
SQUEEZED_SHARE = 100 * (1.07 - 0.93 * 1.025 * 1.05) / ((1.07 - 0.93 * 1.05) * 1.025)


def table_text(edit=None, stalled=None):
    rows = {}
    for band in range(32):
        centre = 0.62 * 1.025 ** band
        rows[(band, "0p5")] = 0.93 * centre
        rows[(band, "0p85")] = centre
        rows[(band, "1p2")] = 1.07 * centre
    if edit:
        edit(rows)
    lines = ["Circuit: vco tuning bench", "fmin_ghz = 0.5766"]
    lines += [f"f_b{band}_v{point}_ghz = {value:.6f}" for (band, point), value in rows.items()]
    dead = {band for (band, _), value in rows.items() if value == 0}
    lines.append(f"stalled_bands = {len(dead) if stalled is None else stalled}")
    return "\n".join(lines) + "\n"


def stall(*bands):
    def edit(rows):
        for band in bands:
            rows[(band, "0p85")] = 0.0
    return edit


def test_known_overlap():
    share, band = vco_post.overlap(vco_post.parse_table(table_text()))
    assert share == pytest.approx(EXPECTED_SHARE, abs=0.01)
    assert 0 <= band < 31


def test_known_step():
    step, _ = vco_post.largest_step(vco_post.parse_table(table_text()))
    assert step == pytest.approx(2.5, abs=0.01)


def test_frequency_scale_does_not_change_share_but_range_does():
    doubled = vco_post.parse_table(table_text(lambda rows: rows.update({k: 2 * v for k, v in rows.items()})))
    share, band = vco_post.overlap(doubled)
    assert share == pytest.approx(EXPECTED_SHARE, abs=0.01)
    assert band < 10


def test_worst_pair_found_low_then_high():
    def squeeze(rows):
        rows[(12, "0p5")] *= 1.05
        rows[(20, "0p5")] *= 1.02
    share, band = vco_post.overlap(vco_post.parse_table(table_text(squeeze)))
    assert band == 11
    assert share == pytest.approx(SQUEEZED_SHARE, abs=0.01)


def test_worst_pair_found_high_then_low():
    def squeeze(rows):
        rows[(12, "0p5")] *= 1.02
        rows[(20, "0p5")] *= 1.05
    share, band = vco_post.overlap(vco_post.parse_table(table_text(squeeze)))
    assert band == 19
    assert share == pytest.approx(SQUEEZED_SHARE, abs=0.01)


def test_gap_reads_negative():
    def gap(rows):
        for point in ("0p5", "0p85", "1p2"):
            for band in range(16, 32):
                rows[(band, point)] *= 1.2
    share, band = vco_post.overlap(vco_post.parse_table(table_text(gap)))
    assert band == 15
    assert share < 0


def test_swapped_window_ends_fail():
    def swap(rows):
        rows[(14, "0p5")], rows[(14, "1p2")] = rows[(14, "1p2")], rows[(14, "0p5")]
    with pytest.raises(vco_post.TableError):
        vco_post.overlap(vco_post.parse_table(table_text(swap)))


def test_missing_point_fails():
    text = "\n".join(line for line in table_text().splitlines() if not line.startswith("f_b7_v0p85"))
    with pytest.raises(vco_post.TableError):
        vco_post.parse_table(text)


def test_garbled_value_fails():
    text = table_text().replace("f_b3_v1p2_ghz = ", "f_b3_v1p2_ghz = x", 1)
    with pytest.raises(vco_post.TableError):
        vco_post.parse_table(text)


def test_zero_frequency_without_stalled_count_fails():
    text = table_text(lambda rows: rows.update({(5, "0p5"): 0.0}), stalled=0)
    with pytest.raises(vco_post.TableError):
        vco_post.parse_table(text)


def test_negative_frequency_fails():
    text = table_text(lambda rows: rows.update({(5, "0p5"): -0.9}))
    with pytest.raises(vco_post.TableError):
        vco_post.parse_table(text)


def test_missing_stalled_count_fails():
    text = "\n".join(line for line in table_text().splitlines() if not line.startswith("stalled_bands"))
    with pytest.raises(vco_post.TableError):
        vco_post.parse_table(text)


def test_garbled_stalled_count_fails():
    text = table_text().replace("stalled_bands = 0", "stalled_bands = two")
    with pytest.raises(vco_post.TableError):
        vco_post.parse_table(text)


def test_stalled_bands_are_skipped():
    table = vco_post.parse_table(table_text(stall(16, 17)))
    assert vco_post.stalled(table) == [16, 17]
    # Bands 15 and 18 are 1.025 ** 3 apart, so their overlap is (1.07 - 0.93 * 1.025 ** 3) / 0.14.
    share, band = vco_post.overlap(table)
    assert band == 15
    assert share == pytest.approx(100 * (1.07 - 0.93 * 1.025 ** 3) / 0.14, abs=0.01)
    step, step_band = vco_post.largest_step(table)
    assert step_band == 15
    assert step == pytest.approx(100 * (1.025 ** 3 - 1), abs=0.01)


def test_stalled_count_must_match_table():
    with pytest.raises(vco_post.TableError):
        vco_post.parse_table(table_text(stall(16, 17), stalled=1))


def test_main_with_stalled_bands_still_prints(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(table_text(stall(20)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vco_post.main() == 0
    assert "overlap_band = 19" in capsys.readouterr().out


def test_known_tuning_slope():
    # Each band runs 0.93, 1 and 1.07 of its centre, so ln(1/0.93)/0.35 and ln(1.07)/0.35 per volt.
    (low, _), (high, _) = vco_post.tuning_slope(vco_post.parse_table(table_text()))
    assert low == pytest.approx(math.log(1.07) / 0.35, rel=1e-4)
    assert high == pytest.approx(math.log(1 / 0.93) / 0.35, rel=1e-4)


def test_tuning_slope_finds_band_in_both_orders():
    def steep(band):
        def edit(rows):
            rows[(band, "1p2")] *= 1.05
        return edit
    for band in (13, 19):
        (_, _), (high, found) = vco_post.tuning_slope(vco_post.parse_table(table_text(steep(band))))
        assert found == band
        assert high == pytest.approx(math.log(1.07 * 1.05) / 0.35, rel=1e-4)


def test_tuning_slope_falling_half_fails():
    def fall(rows):
        rows[(14, "1p2")] = 0.99 * rows[(14, "0p85")]
    with pytest.raises(vco_post.TableError):
        vco_post.tuning_slope(vco_post.parse_table(table_text(fall)))


def test_duplicate_line_fails():
    text = table_text() + "f_b3_v1p2_ghz = 1.0\n"
    with pytest.raises(vco_post.TableError):
        vco_post.parse_table(text)


def test_range_outside_fails():
    text = table_text(lambda rows: rows.update({k: 5 * v for k, v in rows.items()}))
    with pytest.raises(vco_post.TableError):
        vco_post.overlap(vco_post.parse_table(text))


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(table_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vco_post.main() == 0
    out = capsys.readouterr().out
    value = float(out.split("overlap_pct = ")[1].split()[0])
    assert value == pytest.approx(EXPECTED_SHARE, abs=0.01)


def test_main_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vco_post.main() != 0


def test_main_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert vco_post.main() != 0

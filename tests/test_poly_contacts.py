"""Poly contacts and NPC of the drawn CML 2/3 cell in the kit's KLayout deck with its front-end rules on.

The cell is drawn into a temporary folder from layout/cml_div23.py, and the broken case is
applied to a copy of that script, never to the tree.
"""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import poly_contacts  # noqa: E402

BROKEN = ROOT / "tests/cases/broken/resistor_head_slot_at_poly_end.patch"


def draw(script, folder):
    gds = folder / "cml_div23.gds"
    subprocess.run([sys.executable, str(script), str(gds)], check=True, cwd=folder)
    return gds


def report(path, categories, items):
    cats = "".join(f"<category><name>{name}</name></category>" for name in categories)
    its = "".join(f"<item><category>'{name}'</category><values><value>polygon: (0,0;1,1)</value></values></item>"
                  for name in items)
    path.write_text(f"<report-database><categories>{cats}</categories><cells/><items>{its}</items></report-database>")
    return path


def test_counts_each_rule_apart(tmp_path):
    rules = ("licon.8", "licon.15", "npc.1")
    path = report(tmp_path / "r.xml", rules + ("m3.3ab",), ["licon.15", "licon.8", "licon.15", "m3.3ab"])
    assert poly_contacts.count_items(path, rules) == {"licon.8": 1, "licon.15": 2, "npc.1": 0}
    path = report(tmp_path / "r.xml", rules, ["licon.8", "licon.8", "licon.15"])
    assert poly_contacts.count_items(path, rules) == {"licon.8": 2, "licon.15": 1, "npc.1": 0}


def test_a_rule_the_report_does_not_hold_fails(tmp_path):
    path = report(tmp_path / "r.xml", ("licon.8",), [])
    with pytest.raises(ValueError, match="licon.15"):
        poly_contacts.count_items(path, ("licon.8", "licon.15"))


def test_a_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        poly_contacts.count_items(tmp_path / "none.xml")
    (tmp_path / "bad.xml").write_text("<report-database><categories>")
    with pytest.raises(poly_contacts.ET.ParseError):
        poly_contacts.count_items(tmp_path / "bad.xml")
    (tmp_path / "empty.xml").write_text("<report-database/>")
    with pytest.raises(ValueError):
        poly_contacts.count_items(tmp_path / "empty.xml")


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        poly_contacts.run(tmp_path / "none.gds", tmp_path)


def test_drawn_cell_has_no_poly_contact_items(tmp_path):
    counts = poly_contacts.run(draw(ROOT / "layout/cml_div23.py", tmp_path), tmp_path)
    assert counts == dict.fromkeys(poly_contacts.RULES, 0)


def test_head_slot_at_the_poly_end_is_caught(tmp_path):
    git = shutil.which("git")
    assert git, "git is needed to apply the broken case"
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout/cml_div23.py", tmp_path / "layout/cml_div23.py")
    subprocess.run([git, "apply", str(BROKEN)], check=True, cwd=tmp_path)
    counts = poly_contacts.run(draw(tmp_path / "layout/cml_div23.py", tmp_path), tmp_path)
    # licon.15: the 16 load slots, the last replica resistor's far slot and the right clock bias pair's two,
    # whose NPC ends 0.095 past them; licon.8 adds the five far slots that lie under the next strip's NPC
    assert counts["licon.15"] == 19
    assert counts["licon.8"] == 24

"""Poly contacts and NPC of a drawn cell in the kit's KLayout deck, front-end rules on.

The deck that signoff runs for drc checks NPC only inside the SRAM core. The kit's other
KLayout deck (sky130A.lydrc) has the rules, but ships with its front-end group off, so this
copies it to a folder outside the project with that group on, runs it on the GDS and counts
the items of the rules below. Any other rule of that deck is not judged here.

    python tools/poly_contacts.py CELL.gds [WORK_FOLDER]

prints one line a rule and exits 1 if any rule has an item or anything could not be read.
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ET
from pathlib import Path

DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/drc/sky130A.lydrc"

# poly enclosure of licon, poly-licon spacing, NPC around and beside poly contacts, NPC over resistors
RULES = ("licon.8", "licon.8a", "licon.13", "licon.14", "licon.15", "licon.18",
         "npc.1", "npc.2", "npc.4", "rpm.5")


def front_end_deck(work):
    """The kit's deck with its front-end group on, written into work."""
    text = DECK.read_text()
    switched, count = re.subn(r"^FEOL\s*=\s*false\b", "FEOL = true", text, flags=re.M)
    if count != 1:
        raise RuntimeError(f"{DECK}: expected one 'FEOL = false' line, found {count}")
    deck = Path(work) / "sky130A_feol.lydrc"
    deck.write_text(switched)
    return deck


def count_items(report, rules=RULES):
    """Items of each rule in a KLayout report database; every rule must be a category of it."""
    root = ET.parse(report).getroot()
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise ValueError(f"{report}: no categories or no items section")
    names = {c.findtext("name") for c in categories}
    missing = [rule for rule in rules if rule not in names]
    if missing:
        raise ValueError(f"{report}: no category for {', '.join(missing)}")
    counts = dict.fromkeys(rules, 0)
    for item in items:
        name = (item.findtext("category") or "").strip("'")
        if name in counts:
            counts[name] += 1
    return counts


def run(gds, work):
    klayout = shutil.which("klayout")
    if not klayout:
        raise RuntimeError("klayout is not on PATH")
    if not Path(gds).is_file():
        raise FileNotFoundError(gds)
    work = Path(work).resolve()
    deck = front_end_deck(work)
    report = work / "poly_contacts.xml"
    report.unlink(missing_ok=True)  # a report left by an earlier run is never read as this one's
    done = subprocess.run([klayout, "-b", "-rd", f"input={Path(gds).resolve()}", "-rd", f"report={report}",
                           "-r", str(deck)], cwd=work, capture_output=True, text=True)
    (work / "klayout.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"klayout exited {done.returncode}, log in {work}/klayout.log")
    return count_items(report)


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    work = sys.argv[2] if len(sys.argv) == 3 else tempfile.mkdtemp(prefix="poly_contacts.")
    Path(work).mkdir(parents=True, exist_ok=True)
    counts = run(sys.argv[1], work)
    for rule, count in counts.items():
        print(f"{rule:10s} {count}")
    bad = sum(counts.values())
    print(f"poly contacts: {'FAIL' if bad else 'PASS'}, {bad} items in {len(counts)} rules (report in {work})")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()

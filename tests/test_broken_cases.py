"""The planted broken cases, mutations and faults must still apply to the tree.

Each is run by hand on a copy and recorded in doc/runs; a patch whose context
has drifted can no longer reproduce its record. git apply --check refuses a
hunk whose context differs, where patch would apply it with fuzz.
"""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = sorted((ROOT / "tests/cases/broken").glob("*.patch"))
MUTATIONS = sorted((ROOT / "tests/cases/mutations").glob("*.patch"))
FAULTS = sorted((ROOT / "tests/faults").glob("*.patch"))


def check(patch, cwd=ROOT):
    git = shutil.which("git")
    assert git, "git is needed to check the broken cases"
    return subprocess.run([git, "apply", "--check", str(patch)], cwd=cwd, capture_output=True, text=True)


def test_there_are_broken_cases():
    assert len(CASES) >= 10


def test_there_are_mutations_and_faults():
    assert len(MUTATIONS) >= 19
    assert len(FAULTS) >= 4


@pytest.mark.parametrize("patch", CASES, ids=lambda p: p.stem)
def test_broken_case_says_what_it_is_and_applies(patch):
    assert patch.read_text().startswith("Deliberate test bug")
    done = check(patch)
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("patch", MUTATIONS + FAULTS, ids=lambda p: f"{p.parent.name}/{p.stem}")
def test_mutation_or_fault_says_what_it_is_and_applies(patch):
    assert patch.read_text().startswith("Deliberate test bug")
    done = check(patch)
    assert done.returncode == 0, done.stderr


def test_a_drifted_case_is_refused(tmp_path):
    (tmp_path / "deck.sp").write_text("a\nb\nc\nd\ne\nf\ng\n")
    patch = tmp_path / "drift.patch"
    patch.write_text("Deliberate test bug: drifted context.\n\n--- a/deck.sp\n+++ b/deck.sp\n@@ -2,5 +2,5 @@\n"
                     " b\n x\n-d\n+D\n e\n f\n")
    assert check(patch, cwd=tmp_path).returncode != 0
    patch.write_text(patch.read_text().replace(" x\n", " c\n"))
    assert check(patch, cwd=tmp_path).returncode == 0

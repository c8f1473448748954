import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.mash import Mash11  # noqa: E402

RTL = ROOT / "rtl" / "mash11.sv"
TESTBENCH = ROOT / "tests" / "mash11_tb.sv"


# STIMULUS
# Each step is (rst_n, restart, n, f, cycles).
SCHEDULE = [
    (0, 0, 8, 0x0000, 3),
    (1, 0, 8, 0x0000, 2000),
    (1, 1, 9, 0x0001, 1),
    (1, 0, 9, 0x0001, 3000),
    (1, 1, 8, 0x1999, 1),
    (1, 0, 8, 0x1999, 6000),
    (1, 1, 10, 0x8001, 1),
    (1, 0, 10, 0x8001, 3000),
    (1, 1, 12, 0xFFFF, 1),
    (1, 0, 12, 0xFFFF, 3000),
    (1, 1, 11, 0x4D2F, 1),
    (1, 0, 11, 0x4D2F, 1500),
    # reset in the middle
    (0, 0, 11, 0x4D2F, 2),
    (1, 0, 11, 0x4D2F, 1500),
    (1, 0, 12, 0x3000, 1000),
    # fractional to integer with a restart, then without one
    (1, 1, 8, 0x051F, 1),
    (1, 0, 8, 0x051F, 3000),
    (1, 1, 8, 0x0000, 1),
    (1, 0, 8, 0x0000, 3000),
    (1, 0, 8, 0x051F, 500),
    (1, 0, 8, 0x0000, 500),
]


def vectors(schedule=SCHEDULE):
    mash = Mash11()
    rows = []
    for rst_n, restart, n, f, cycles in schedule:
        for _ in range(cycles):
            if rst_n:
                ratio = mash.step(n, f, bool(restart))
            else:
                mash.reset()
                ratio = mash.ratio
            rows.append((rst_n, restart, n, f, ratio))
    return rows


def write_vectors(path, rows):
    lines = [str(len(rows))] + [" ".join(str(v) for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"modulator: {tool} not found", file=sys.stderr)
            return 1
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        rows = vectors()
        write_vectors(folder / "vectors.txt", rows)
        subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp"), str(RTL), str(TESTBENCH)], check=True)
        done = subprocess.run(["vvp", "-n", str(folder / "tb.vvp"), f"+vectors={folder / 'vectors.txt'}"],
                              capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    passed = re.search(r"MASH11 PASS (\d+) cycles", log)
    failed = re.search(r"MASH11 FAIL (\d+) errors in (\d+) cycles", log)
    if passed and done.returncode == 0 and int(passed[1]) == len(rows):
        print("failures = 0")
        print(f"cycles = {passed[1]}")
        return 0
    if failed:
        print(f"failures = {failed[1]}")
        print(f"cycles = {failed[2]}")
        return 0
    print(log, file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())

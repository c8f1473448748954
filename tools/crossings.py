#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = "signoff/pll.toml"
CONFIG = "build/cfg/crossings.toml"
RUNS = "build/crossings"
RECORD = "doc/runs/crossings.txt"
BENCHES = ("vco", "divider", "chain", "pump", "switch", "power", "duty")
SAMPLES = 2  # the fewest that signoff sim takes

FIGURE_LINE = re.compile(r"^(\w+) (\w+)(?: mismatch)?: (.*)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
ECHOED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
PER_BAND = re.compile(r"^f_b\d+_v")


class CrossingError(Exception):
    pass


# CORNERS

def pick_corner(corners, process):
    found = [corner for corner in corners if corner.get("process") == process]
    if len(found) != 1:
        raise CrossingError(f"expected one {process} corner in the limits file, found {len(found)}")
    return found[0]


def crossing_corners(corners):
    """Slow and cold, fast and hot at both supplies, and each process with the other's passives."""
    slow = pick_corner(corners, "ss")
    fast = pick_corner(corners, "ff")
    cold = min(corner["temp"] for corner in corners)
    hot = max(corner["temp"] for corner in corners)
    low = min(corner["vdd"] for corner in corners)
    passives = lambda corner: {"res": corner["res"], "cap": corner["cap"]}
    return [
        {"name": "ss_cold", "process": "ss", "vdd": slow["vdd"], "temp": cold, **passives(slow)},
        {"name": "ff_hot_lowvdd", "process": "ff", "vdd": low, "temp": hot, **passives(fast)},
        {"name": "ff_hot", "process": "ff", "vdd": fast["vdd"], "temp": hot, **passives(fast)},
        {"name": f"ss_rc_{fast['res']}", "process": "ss", "vdd": slow["vdd"], "temp": slow["temp"], **passives(fast)},
        {"name": f"ff_rc_{slow['res']}", "process": "ff", "vdd": fast["vdd"], "temp": fast["temp"], **passives(slow)},
    ]


def corner_text(corner):
    lines = ["[[corner]]"]
    for key in ("name", "process", "vdd", "temp", "res", "cap"):
        if key not in corner:
            continue
        value = corner[key]
        lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
    return "\n".join(lines) + "\n"


# CONFIGURATION

def tables(text):
    """Split TOML text into its leading keys and one chunk per table header."""
    chunks, current = [], []
    for line in text.splitlines(keepends=True):
        if line.startswith("[") and current:
            chunks.append("".join(current))
            current = []
        current.append(line)
    chunks.append("".join(current))
    return chunks


def spec_without_corners(chunk):
    """A row's own corners and their reason are dropped, so that it is judged at every crossing."""
    if not chunk.startswith("[[spec]]"):
        return chunk
    kept = [line for line in chunk.splitlines(keepends=True)
            if not re.match(r"\s*(corners|reason)\s*=", line)]
    return "".join(kept)


def crossing_config(source):
    source_path = ROOT / source
    text = source_path.read_text()
    settings = tomllib.loads(text)
    include = settings.get("include")
    if not isinstance(include, str):
        raise CrossingError(f"{source}: one include of the limits file expected")
    limits_text = (ROOT / include).read_text()
    corners = tomllib.loads(limits_text).get("corner", [])
    if not corners:
        raise CrossingError(f"{include}: no corners")

    parts = [f"# Written by tools/crossings.py from {source} and {include}, with the crossings in place of its corners.\n"]
    placed = False
    for chunk in tables(limits_text):
        if chunk.startswith("[[corner]]"):
            if not placed:
                parts += [corner_text(corner) + "\n" for corner in crossing_corners(corners)]
                placed = True
            continue
        parts.append(spec_without_corners(chunk))
    own = re.sub(r"(?m)^include\s*=.*\n", "", text)
    parts += [spec_without_corners(chunk) for chunk in tables(own)]
    result = "".join(parts)

    check = tomllib.loads(result)
    names = [corner["name"] for corner in check.get("corner", [])]
    if len(names) != 5 or "include" in check:
        raise CrossingError("the written configuration does not hold exactly the five crossings")
    return result, crossing_corners(corners)


# RUNS

def sampled(config, bench):
    """Whether a row of the bench has mismatch samples, which signoff needs before the deck may ask for them."""
    rows = tomllib.loads((ROOT / config).read_text()).get("spec", [])
    return any(row.get("samples") and row.get("figure", "").startswith(bench + ".") for row in rows)


def run_one(config, bench, corner):
    folder = ROOT / RUNS / bench
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{corner}.log"
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", f"{RUNS}/{bench}/{corner}"]
    if sampled(config, bench):
        command += ["--samples", str(SAMPLES)]
    with open(log, "w") as handle:
        handle.write("$ " + " ".join(command) + "\n")
        handle.flush()
        status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
        handle.write(f"exit {status}\n")
    print(f"crossings: {bench} at {corner}, exit {status}", flush=True)
    return status


# RECORD

def read_log(path):
    result = {"figures": {}, "rows": {}, "exit": None, "errors": []}
    if not path.is_file():
        result["errors"].append("not run")
        return result
    for line in path.read_text().splitlines():
        row = ROW_LINE.match(line)
        if row:
            result["rows"][row.group(1)] = (row.group(2), row.group(3))
            continue
        figures = FIGURE_LINE.match(line)
        if figures and "=" in figures.group(3):
            for item in figures.group(3).split(", "):
                pair = FIGURE.match(item)
                if pair and ".." not in pair.group(2):
                    result["figures"][pair.group(1)] = pair.group(2)
            continue
        if line.startswith("exit "):
            result["exit"] = int(line.split()[1])
        elif re.search(r"\berror\b|exited with|SIGNOFF (FAIL|ERROR)|Traceback", line, re.IGNORECASE):
            result["errors"].append(line.strip())
    if result["exit"] is None:
        result["errors"].append("no exit status, the run was cut short")
    return result


def echoed_figures(bench, corner):
    """Figures that the deck printed once, which signoff's summary line may have cut short."""
    counts, values = {}, {}
    for log in sorted((ROOT / RUNS / bench / corner / "spec").glob("*/*/run.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = ECHOED.match(line)
            if match:
                counts[match.group(1)] = counts.get(match.group(1), 0) + 1
                values[match.group(1)] = match.group(2)
    return {name: values[name] for name, count in counts.items() if count == 1}


def run_errors(bench, corner):
    """Error lines that the bench's own decks and scripts left in their logs."""
    lines = []
    for log in sorted((ROOT / RUNS / bench / corner / "spec").glob("*/*/run.log")):
        for line in log.read_text(errors="replace").splitlines():
            if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE):
                lines.append(line.strip())
    return lines


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "an unknown commit"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.split("\n")
    files = sorted(line[3:] for line in changed if line.strip())
    if files:
        return f"commit {head.stdout.strip()} with uncommitted changes to " + ", ".join(files)
    return f"commit {head.stdout.strip()}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def record(corners, benches):
    names = [corner["name"] for corner in corners]
    lines = [
        "# Corner crossings",
        "",
        f"Written by `make crossings` from {revision()}.",
        "",
        "Every bench ran once at each crossing, with the CML 2/3 cell as extracted from its layout and every "
        "other block as its schematic, with `signoff sim` on the "
        "configuration that tools/crossings.py writes from signoff/pll.toml. Rows are judged by signoff "
        "at every crossing, including those that the specification sets at fewer corners, and the duty "
        f"row is judged on {SAMPLES} mismatch samples instead of its 16. The vco "
        "bench's per-band frequencies are left out here and stay in its logs under build/crossings.",
        "",
    ]
    lines += table(["Crossing", "Process", "Supply", "Temperature", "Resistors and capacitors"],
                   [[c["name"], c["process"], f"{c['vdd']} V", f"{c['temp']} °C", c["res"]] for c in corners])
    failures = []
    for bench in benches:
        results = {name: read_log(ROOT / RUNS / bench / f"{name}.log") for name in names}
        for name, result in results.items():
            result["figures"] = {**echoed_figures(bench, name), **result["figures"]}
        lines += ["", f"## {bench}", ""]
        rows = sorted({row for result in results.values() for row in result["rows"]})
        if rows:
            body = []
            for row in rows:
                cells = []
                for name in names:
                    status, value = results[name]["rows"].get(row, ("not judged", ""))
                    shown = value.split(" (")[0] if value and not status.startswith("not") else ""
                    cells.append(f"{status}: {shown}" if shown else status)
                body.append([row] + cells)
            lines += table(["Row"] + names, body)
            lines.append("")
        figures = [figure for figure in dict.fromkeys(
            figure for result in results.values() for figure in result["figures"]) if not PER_BAND.match(figure)]
        if figures:
            lines += table(["Figure"] + names,
                           [[figure] + [results[name]["figures"].get(figure, "") for name in names] for figure in figures])
        for name in names:
            result = results[name]
            missed = [row for row, (status, _) in result["rows"].items() if not status.startswith("met")]
            if result["exit"] != 0 or result["errors"] or missed:
                detail = result["errors"] + run_errors(bench, name)
                detail += [f"row {row} {result['rows'][row][0]}" for row in missed]
                failures.append(f"- {bench} at {name} (exit {result['exit']}): " + "; ".join(dict.fromkeys(detail)))
    lines += ["", "## Failures and misses", ""]
    lines += failures if failures else ["None."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the corner crossings.")
    parser.add_argument("--source", default=SOURCE)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", default="", help="run only these crossings, with commas between them")
    parser.add_argument("--record-only", action="store_true", help="write the record from earlier runs")
    args = parser.parse_args(argv)
    benches = [bench for bench in args.benches.split(",") if bench]
    unknown = [bench for bench in benches if bench not in BENCHES]
    if unknown:
        print(f"crossings: unknown bench {', '.join(unknown)}", file=sys.stderr)
        return 2

    try:
        text, corners = crossing_config(args.source)
    except (CrossingError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    config = ROOT / args.config
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(text)
    if subprocess.run(["signoff", "validate", args.config], cwd=ROOT).returncode != 0:
        print(f"crossings: {args.config} does not validate", file=sys.stderr)
        return 1

    status = 0
    if not args.record_only:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for bench in benches:
                chosen = [name for name in args.corners.split(",") if name] or [corner["name"] for corner in corners]
                jobs = [pool.submit(run_one, args.config, bench, name) for name in chosen]
                status |= any(job.result() != 0 for job in jobs)
    output = ROOT / args.record
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(record(corners, BENCHES if args.record_only else benches))
    print(f"crossings: record written to {args.record}")
    return 1 if status else 0


if __name__ == "__main__":
    sys.exit(main())

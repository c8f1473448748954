import argparse
import json
import re
import sys
from pathlib import Path

BEGIN = "<!-- results: written by tools/results_table.py from a signoff run -->"
END = "<!-- end of results -->"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=Path("build/signoff/pll"))
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    parser.add_argument("--name", required=True, help="how the run is named in the README")
    args = parser.parse_args(argv)

    table = (args.run / "spec" / "table.md").read_text().strip()
    report = json.loads((args.run / "report.json").read_text())
    if not table.startswith("| Row |"):
        sys.exit(f"{args.run}/spec/table.md is not a signoff table")
    verdict = report["verdict"]

    block = "\n".join([
        BEGIN,
        f"From {args.name}, verdict {verdict}. \"Schematic\" means transistor netlists without layout, except that "
        "every bench that holds the CML 2/3 cell (the oscillator, divider, chain, duty, power, lock and model benches) "
        "simulates that cell's extracted layout. signoff marks those rows as on the schematic because the other blocks "
        "are not drawn. The lock rows read the settling run of the lock bench (behavioural oscillator and divider, "
        "transistor pump, filter and bias, pll_ctrl in co-simulation) and the rows on transistor cycles read the "
        "whole transistor pll_core. Rows marked (model) come from the loop model fed by block runs at that corner. "
        "Rows not met stand in signoff/pending with their reasons.",
        "",
        table,
        END,
    ])
    text = args.readme.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit(f"{args.readme} has no results block")
    args.readme.write_text(pattern.sub(lambda _: block, text))
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"
RTL = [ROOT / "rtl" / "pll_ctrl.sv", ROOT / "rtl" / "pll_ctrl_edges.sv", ROOT / "rtl" / "mash11.sv"]
RESET_TESTBENCH = ROOT / "tests" / "pll_ctrl_reset_tb.sv"
PARAMS = ROOT / "tests" / "cases" / "loop_params_tt.json"

# CASES
# Every case is listed here, so that one that never ran is still a miss.
EDGE_CASES = ["steady_lag", "wander_across_falling_edge", "lag_rests_across_falling_edge",
              "wander_across_rising_edge", "lag_rests_across_rising_edge", "late_edge_undone", "missing_edge",
              "extra_edge"]
LOOP_CASES = ["cold_start_0p8", "cold_start_1p0", "cold_start_1p2", "beyond_top_band", "acquisition_timeout",
              "between_bands", "bottom_band_high", "top_band_low", "slip_auto_return", "slip_held",
              "frequency_write_in_lock", "fraction_to_integer", "reset_in_lock", "band_override",
              "power_up_order", "disable_in_lock", "loss_of_lock_clears_switch", "below_bottom_band",
              "force_ref_in_lock", "lock_after_four_windows", "bad_window_in_acquisition",
              "wander_at_sampling_edge", "count_off_fast", "count_off_slow", "two_counts_off", "drift_to_loss",
              "drift_to_loss_fast", "bad_settings", "loss_without_ctrl_write", "reference_stopped",
              "close_final_choice", "search_matches_model", "real_slip_top"]


class BenchError(Exception):
    pass


def read_results(path):
    """Outcome of each test in a cocotb results file: name -> (passed, message)."""
    if not Path(path).is_file():
        raise BenchError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable results file {path}: {error}") from error
    outcome = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"test without a name in {path}")
        trouble = case.find("failure")
        if trouble is None:
            trouble = case.find("error")
        if trouble is None and case.find("skipped") is not None:
            outcome[name] = (False, "skipped")
        elif trouble is None:
            outcome[name] = (True, "")
        else:
            message = trouble.get("message") or (trouble.text or "").strip() or "failed"
            outcome[name] = (False, message.splitlines()[0])
    return outcome


def read_reset(text):
    found = re.findall(r"^reset_x = (\d+)$", text, re.M)
    bits = re.findall(r"^reset_bits = (\d+)$", text, re.M)
    if len(found) != 1 or len(bits) != 1 or int(bits[0]) == 0:
        raise BenchError("reset test printed no single reset_x")
    return int(found[0])


def run_cocotb(toplevel, modules, folder, environment):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    build = folder / f"build_{toplevel}"
    runner.build(sources=[str(path) for path in RTL], hdl_toplevel=toplevel, build_dir=str(build),
                 timescale=("1ps", "1fs"), always=True, log_file=str(folder / f"{toplevel}_build.log"))
    results = folder / f"{toplevel}_results.xml"
    if results.exists():
        results.unlink()
    runner.test(test_module=modules, hdl_toplevel=toplevel, build_dir=str(build), test_dir=str(folder),
                extra_env=environment, results_xml=str(results),
                log_file=str(folder / f"{toplevel}_sim.log"))
    return read_results(results)


def run_reset(folder):
    program = folder / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(RESET_TESTBENCH)] + [str(p) for p in RTL],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=300)
    (folder / "reset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"reset test ended with code {done.returncode}")
    return read_reset(done.stdout)


def read_summary(path):
    figures = {}
    if path.exists():
        for line in path.read_text().splitlines():
            entry = json.loads(line)
            figures[entry.pop("case")] = entry
    return figures


def main():
    parser = argparse.ArgumentParser(description="pll_ctrl closed around the loop model, and its reset test")
    parser.add_argument("--params", default=os.environ.get("LOGIC_PARAMS", str(PARAMS)))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    arguments = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic: {tool} not found", file=sys.stderr)
            return 1
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    summary = folder / "summary.jsonl"
    if summary.exists():
        summary.unlink()

    # The runner hands this process's path to the simulator's Python. The
    # project root goes first so that model is the package, not benches/model.py.
    sys.path[:0] = [str(ROOT), str(BENCH)]
    environment = {"LOGIC_PARAMS": str(Path(arguments.params).resolve()), "LOGIC_SUMMARY": str(summary)}

    try:
        outcome = {}
        outcome.update(run_cocotb("pll_ctrl_edges", "test_edges", folder, environment))
        outcome.update(run_cocotb("pll_ctrl", "test_cases", folder, environment))
        reset_x = run_reset(folder)
    except (BenchError, subprocess.CalledProcessError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    figures = read_summary(summary)
    failures = 0
    for name in EDGE_CASES + LOOP_CASES:
        passed, message = outcome.get(name, (False, "did not run"))
        extra = figures.get(name, {})
        detail = " ".join(f"{key}={value}" for key, value in extra.items())
        if passed:
            print(f"case {name} pass {detail}".rstrip())
        else:
            failures += 1
            print(f"case {name} miss: {message}")
    unexpected = sorted(set(outcome) - set(EDGE_CASES + LOOP_CASES))
    for name in unexpected:
        print(f"case {name} not in the bench's list", file=sys.stderr)
    if unexpected:
        return 1

    print(f"failures = {failures}")
    print(f"cases = {len(EDGE_CASES) + len(LOOP_CASES)}")
    print(f"reset_x = {reset_x}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

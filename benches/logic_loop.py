import argparse
import json
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"
sys.path[:0] = [str(ROOT), str(BENCH), str(ROOT / "benches")]

from logic import RTL, BenchError, read_results  # noqa: E402


def fraction_code(text):
    """F as a fraction below 1 (0.1) or as the 16-bit register code (0x1999)."""
    if re.fullmatch(r"0[xX][0-9a-fA-F]+", text):
        code = int(text, 16)
    else:
        value = float(text)
        if not 0 <= value < 1:
            raise argparse.ArgumentTypeError(f"F = {text} is not a fraction below 1")
        code = round(value * 65536)
    if not 0 <= code <= 0xFFFF:
        raise argparse.ArgumentTypeError(f"F = {text} does not fit 16 bits")
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(description="lock time of pll_ctrl closed around the loop model, from power-up")
    parser.add_argument("--params", required=True, help="LoopParams JSON")
    parser.add_argument("--n", type=int, required=True, help="integer part, 8 to 12")
    parser.add_argument("--f", type=fraction_code, default=0, help="fraction (0.1) or code (0x1999)")
    parser.add_argument("--case", default=None, help="name of the setting, for the printout and the run folder")
    parser.add_argument("--folder", default=None, help="run folder (default: a temporary one)")
    arguments = parser.parse_args(argv)
    if not 8 <= arguments.n <= 12:
        parser.error(f"N = {arguments.n} outside 8 to 12")
    params = Path(arguments.params).resolve()
    if not params.is_file():
        print(f"logic_loop: no parameters at {params}", file=sys.stderr)
        return 1
    label = arguments.case or f"n{arguments.n}_f{arguments.f:04x}"

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(arguments.folder or scratch).resolve() / label
        folder.mkdir(parents=True, exist_ok=True)
        result = folder / "lock.json"
        if result.exists():
            result.unlink()
        environment = {"LOGIC_PARAMS": str(params), "LOCK_N": str(arguments.n),
                       "LOCK_F": str(arguments.f), "LOCK_RESULT": str(result)}
        try:
            from cocotb_tools.runner import get_runner
            runner = get_runner("icarus")
            build = folder / "build"
            runner.build(sources=[str(path) for path in RTL], hdl_toplevel="pll_ctrl", build_dir=str(build),
                         timescale=("1ps", "1fs"), always=True, log_file=str(folder / "build.log"))
            results = folder / "results.xml"
            runner.test(test_module="test_lock_time", hdl_toplevel="pll_ctrl", build_dir=str(build),
                        test_dir=str(folder), extra_env=environment, results_xml=str(results),
                        log_file=str(folder / "sim.log"))
            outcome = read_results(results)
        except BenchError as error:
            print(f"logic_loop {label}: {error}", file=sys.stderr)
            return 1
        passed, message = outcome.get("lock_from_power_up", (False, "did not run"))
        if not passed or not result.is_file():
            print(f"logic_loop {label}: {message}", file=sys.stderr)
            return 1
        figures = json.loads(result.read_text())

    print(f"logic_loop {label}: N {arguments.n}, F 0x{arguments.f:04x}, band {figures['band']}, "
          f"vctrl {figures['vctrl']:.3f} V at lock")
    print(f"lock_time_us = {figures['lock_time_us']:.3f}")
    print("locked = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def series(run, key, *names):
    try:
        return [np.asarray(run[key][name], dtype=float) for name in names]
    except (KeyError, TypeError) as missing:
        raise SystemExit(f"plot_lock: {key}.{missing} is not in the run's lock_plot.json") from None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="run folder of the lock bench")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)

    source = args.run / "lock_plot.json"
    try:
        run = json.loads(source.read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"plot_lock: {source}: {error}") from None

    figure, (settle, step) = plt.subplots(2, 1, figsize=(7, 6.5))

    # SETTLING RUN
    edges, error, model = series(run, "settle", "edge_us", "error_ns", "model_error_ns")
    (net,) = series(run, "settle", "net_ns")
    settle.plot(edges, error, ".", ms=2, color="0.6", label="settling run, div - ref less modulator displacement")
    settle.plot(edges, net, "-", color="k", lw=1, label="less the response to the ratio record, smoothed")
    settle.plot(edges[:len(model)], model, "-", color="tab:red", lw=1, label="model, same start")
    settle.set_xlabel("time from the first reference edge (us)")
    settle.set_ylabel("phase error (ns)")
    settle.set_title(f"Lock transient at {run['corner']} (N = {run['n']}, f = {run['f_code']}, "
                     f"{run['applied_error_ns']:g} ns applied)", fontsize=10)
    settle.legend(fontsize=8)
    settle.grid(alpha=0.3)

    # TRANSISTOR RUN
    cycles, measured, model = series(run, "transistor", "cycle", "error_ns", "model_error_ns")
    step.plot(cycles, measured, "o-", ms=3, lw=1, color="k", label="pll_core on transistors")
    (fitted,) = series(run, "transistor", "fitted_ns")
    step.plot(cycles, model, "s-", ms=3, lw=1, color="tab:red", label="model, same start")
    step.plot(cycles, fitted, "-", lw=1, color="tab:blue", label="model, gain and delay fitted")
    step.set_xlabel("reference cycle")
    step.set_ylabel("phase error (ns)")
    step.set_title(f"{len(cycles) - 1} cycles on transistors against the model", fontsize=10)
    step.legend(fontsize=8)
    step.grid(alpha=0.3)

    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())

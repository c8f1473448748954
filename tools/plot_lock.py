import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lock import settled  # noqa: E402
from model import lockmeas  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="run folder of the lock bench")
    parser.add_argument("output", type=Path)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--label", default="")
    args = parser.parse_args(argv)

    wave, record = args.run / "settle_wave.txt", args.run / "settle_ratio.txt"
    time, vectors = lockmeas.read_wrdata(wave)
    ref = lockmeas.rising_edges(time, vectors[0], args.vdd / 2)
    result = settled(wave, record, args.vdd, ref[0] - 1e-10)
    count = min(len(ref), len(result["error_s"]))

    figure, (phase, control) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    phase.plot(ref[:count] * 1e6, result["error_s"][:count] * 1e9, ".", ms=2, label="div - ref, less modulator displacement")
    phase.plot(result["block_end_s"] * 1e6, result["block_mean_s"] * 1e9, "-", color="k", label="10-cycle mean")
    phase.set_ylabel("phase error (ns)")
    phase.legend(fontsize=8)
    phase.grid(alpha=0.3)
    phase.set_title(f"Lock transient {args.label}".strip(), fontsize=10)

    control.plot(time * 1e6, vectors[2], lw=0.8)
    control.set_ylabel("vctrl (V)")
    control.set_xlabel("time (us)")
    control.grid(alpha=0.3)

    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=90)
    print(f"residual_pct = {result['residual_pct']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

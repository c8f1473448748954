import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.blocks import BenchError, LoopParams  # noqa: E402

WINDOW_V = (0.5, 1.2)
TARGETS_GHZ = (0.8, 1.2)


def plot(params, output, label):
    figure, axes = plt.subplots(figsize=(5.2, 3.6), dpi=90)
    colours = plt.cm.viridis(np.linspace(0, 0.95, len(params.tuning_hz)))
    for colour, (band, hertz) in zip(colours, sorted(params.tuning_hz.items())):
        axes.plot(params.volts, hertz / 1e9, color=colour, lw=0.9, marker=".", ms=2.5)
        if band % 8 == 0 or band == 31:
            axes.annotate(str(band), (params.volts[-1], hertz[-1] / 1e9), xytext=(3, 0),
                          textcoords="offset points", fontsize=6, va="center")
    for target in TARGETS_GHZ:
        axes.axhline(target, color="0.5", lw=0.6, ls="--")
    axes.axvline(params.pump.preset_v, color="0.7", lw=0.6, ls=":")
    axes.set_xlim(WINDOW_V[0] - 0.02, WINDOW_V[1] + 0.08)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("oscillator (GHz)")
    axes.set_title(f"Tuning curves, bands 0 to 31 {label}", fontsize=9)
    axes.grid(alpha=0.3, lw=0.5)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("params", type=Path, help="params.json written by the model bench")
    parser.add_argument("output", type=Path)
    parser.add_argument("--label", default="")
    args = parser.parse_args(argv)
    try:
        params = LoopParams.from_json(args.params)
    except BenchError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    plot(params, args.output, args.label or f"({params.corner}, model bench)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import json
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LABELS = {
    "ring_white": "ring, white",
    "ring_flicker": "ring, flicker",
    "current_path": "V-to-I and bias",
    "pump": "pump and bleed",
    "filter": "filter R1, R3",
    "reference": "reference (assumed)",
    "divider": "divider (assumed)",
    "quantization": "MASH 1-1",
}


def level_dbc(density):
    return 10 * np.log10(np.maximum(np.asarray(density, float), 1e-30) / 2)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("report", type=Path, help="noise_<corner>.json written by model.noise.jitter_report")
    parser.add_argument("output", type=Path)
    parser.add_argument("--label", default="")
    args = parser.parse_args(argv)

    try:
        report = json.loads(args.report.read_text())
        targets = report["targets"]
        for target in targets:
            spectra = target["spectra"]
            for name in ["freq_hz", "free_running"] + list(LABELS):
                if not np.all(np.isfinite(spectra[name])):
                    raise ValueError(f"{name} is not finite")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"plot_noise: {args.report}: {error!r}") from None

    figure, axes = plt.subplots(1, len(targets), figsize=(4.2 * len(targets), 4.6), sharey=True, squeeze=False)
    for axis, target in zip(axes[0], targets):
        spectra = target["spectra"]
        freq = np.asarray(spectra["freq_hz"])
        total = sum(np.asarray(spectra[name]) for name in LABELS)
        for name, label in LABELS.items():
            axis.semilogx(freq, level_dbc(spectra[name]), lw=1, label=f"{label}, {target['sources_ps'][name]:.1f} ps")
        axis.semilogx(freq, level_dbc(spectra["free_running"]), "k:", lw=1, label="oscillator free running")
        axis.semilogx(freq, level_dbc(total), "k", lw=1.6, label=f"total, {target['total_ps']:.1f} ps")
        axis.set_title(f"{target['output_hz'] / 1e9:.3f} GHz, band {target['band']}, "
                       f"vctrl {target['vctrl_v']:.2f} V", fontsize=9)
        axis.set_xlabel("offset (Hz)")
        axis.set_xlim(freq[0], freq[-1])
        axis.set_ylim(-170, -50)
        axis.grid(True, which="both", lw=0.3, color="0.85")
        axis.legend(fontsize=6, loc="lower left")
    axes[0][0].set_ylabel("L(f) at the output (dBc/Hz)")
    figure.suptitle(f"Phase noise by source, corner {report['corner']} {args.label}".strip(), fontsize=10)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=130)


if __name__ == "__main__":
    main()

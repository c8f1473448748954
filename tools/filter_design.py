import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import linear  # noqa: E402
from model.blocks import BenchError, FilterValues, LoopParams  # noqa: E402

CROSSOVER_HZ = 2e6
ZERO_RATIO = 10      # zero at fc / 10
SECOND_POLE = 3      # at 3 fc
THIRD_POLE = 10      # at 10 fc
C3_SHARE = 0.25      # C3 against C2


def design(gain, fc=CROSSOVER_HZ, c3_share=C3_SHARE):
    """Filter for an open loop Icp KVCO / N = gain (A Hz/V) crossing at fc."""
    wc = 2 * math.pi * fc
    wz, wp2, wp3 = wc / ZERO_RATIO, SECOND_POLE * wc, THIRD_POLE * wc

    # C1/C2 follows from the zero and the second pole, R3 C3 from the third
    c2 = 1.0
    c1 = (wp2 / wz - 1) * c2
    r1 = 1 / (wz * c1)
    c3 = c3_share * c2
    r3 = 1 / (wp3 * c3)
    unit = FilterValues(r1, c1, c2, r3, c3)

    # Scaling every C by a and every R by 1/a keeps the time constants and
    # divides the impedance by a, so one step sets the exact crossover.
    scale = abs(linear.open_loop_gain(fc, gain, 1.0, 1.0, unit))
    return FilterValues(r1 / scale, c1 * scale, c2 * scale, r3 / scale, c3 * scale)


# Points that the model bench read locally carry their local KVCO, the rest
# their segment's slope. pump_scale stands for a pump with that many times
# the measured current and an equal share of bleed.
def local_points(params, pump_scale=1.0):
    local = {(read["band"], read["vctrl"]): read["kvco_hz_per_v"] for read in params.notes.get("local_kvco", [])}
    points = []
    for point in linear.operating_points(params):
        key = (point["band"], point["vctrl"])
        points.append(dict(point, icp_a=point["icp_a"] * pump_scale, local=key in local,
                           kvco_hz_per_v=local.get(key, point["kvco_hz_per_v"])))
    return points


def corner_gains(params, pump_scale=1.0):
    points = local_points(params, pump_scale)
    gains = [p["icp_a"] * p["kvco_hz_per_v"] / p["ratio"] for p in points]
    return points, min(gains), max(gains)


def judged(points, filt, delay_s=0.0):
    margins = [linear.phase_margin(p["icp_a"], p["kvco_hz_per_v"], p["ratio"], filt, delay_s) for p in points]
    pm = [m for m, _ in margins]
    fc = [f for _, f in margins]
    return min(pm), max(pm), min(fc), max(fc)


def best_centre(points, low, high, c3_share, delay_s=0.0):
    """The same zero and pole ratios, with 2 MHz placed where the least margin over the spread is largest."""
    centre = math.sqrt(low * high)
    trials = [design(centre * factor, c3_share=c3_share) for factor in np.logspace(-0.6, 0.3, 19)]
    return max(trials, key=lambda filt: judged(points, filt, delay_s)[0])


def scaled(filt, measured, reference):
    """The reference design as built at another corner: its R and C move as that corner's filter fit does."""
    r = measured.r1 / reference.r1
    c = measured.c1 / reference.c1
    return FilterValues(filt.r1 * r, filt.c1 * c, filt.c2 * c, filt.r3 * r, filt.c3 * c)


def report(name, filt, pm_min, pm_max, fc_min, fc_max):
    return (f"{name}: R1 {filt.r1 / 1e3:.2f} kOhm, C1 {filt.c1 * 1e12:.2f} pF, C2 {filt.c2 * 1e12:.3f} pF, "
            f"R3 {filt.r3 / 1e3:.2f} kOhm, C3 {filt.c3 * 1e12:.3f} pF; phase margin {pm_min:.1f} to {pm_max:.1f} deg, "
            f"crossover {fc_min / 1e6:.2f} to {fc_max / 1e6:.2f} MHz")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("params", nargs="+", type=Path, help="params.json of the model bench, one per corner")
    parser.add_argument("--c3-share", type=float, default=C3_SHARE)
    parser.add_argument("--pump-scale", type=float, nargs="+", default=[1.0],
                        help="judge the filter as built with these multiples of the measured pump current")
    args = parser.parse_args(argv)
    try:
        corners = [LoopParams.from_json(path) for path in args.params]
    except BenchError as error:
        print(f"filter_design: {error}", file=sys.stderr)
        return 1

    print("Each corner's own design, at the geometric centre of its gain spread:")
    for params in corners:
        delay = params.div_delay_s
        points, low, high = corner_gains(params)
        filt = design(math.sqrt(low * high), c3_share=args.c3_share)
        print("  " + report(f"{params.corner} (spread {high / low:.2f})", filt, *judged(points, filt, delay)))
        best = best_centre(points, low, high, args.c3_share, delay)
        print("  " + report(f"{params.corner}, same shape, centred for the best least margin", best,
                            *judged(points, best, delay)))
        for scale in args.pump_scale:
            scaled_points = local_points(params, scale)
            read = sum(point["local"] for point in scaled_points)
            print("  " + report(f"{params.corner} as built, {scale:g} x pump, {read} of {len(scaled_points)} points "
                                f"local", params.filt, *judged(scaled_points, params.filt, delay)))

    reference = next((p for p in corners if p.corner == "tt"), corners[0])
    every = [corner_gains(p) for p in corners]
    low, high = min(g[1] for g in every), max(g[2] for g in every)
    common = design(math.sqrt(low * high), c3_share=args.c3_share)
    print(f"One design at the centre of all corners' gains (spread {high / low:.2f}), given at {reference.corner}:")
    for params, (points, _, _) in zip(corners, every):
        built = scaled(common, params.filt, reference.filt)
        print("  " + report(params.corner, built, *judged(points, built)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

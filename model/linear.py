import numpy as np

RATIOS = range(7, 15)
SEARCH_HZ = (1e3, 1e9)


def filter_impedance(freq_hz, filt):
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    zero = filt.r1 + 1 / (s * filt.c1)
    third = filt.r3 + 1 / (s * filt.c3)
    at_pump = 1 / (s * filt.c2 + 1 / zero + 1 / third)
    return at_pump / (1 + s * filt.r3 * filt.c3)


def open_loop_gain(freq_hz, icp_a, kvco_hz_per_v, ratio, filt):
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    return icp_a * filter_impedance(freq_hz, filt) * kvco_hz_per_v / (ratio * s)


def crossover(icp_a, kvco_hz_per_v, ratio, filt):
    """Frequency where the open-loop gain falls through 1, which it does once for this filter."""
    if not (icp_a > 0 and kvco_hz_per_v > 0 and ratio > 0):
        raise ValueError(f"loop gain needs positive Icp, KVCO and N: {icp_a}, {kvco_hz_per_v}, {ratio}")
    low, high = np.log10(SEARCH_HZ[0]), np.log10(SEARCH_HZ[1])

    def above(exponent):
        return abs(open_loop_gain(10 ** exponent, icp_a, kvco_hz_per_v, ratio, filt)) > 1

    if not above(low) or above(high):
        raise ValueError(f"the loop gain does not cross 1 between {SEARCH_HZ[0]:g} and {SEARCH_HZ[1]:g} Hz")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if above(middle):
            low = middle
        else:
            high = middle
    return 10 ** (0.5 * (low + high))


def phase_margin(icp_a, kvco_hz_per_v, ratio, filt):
    fc = crossover(icp_a, kvco_hz_per_v, ratio, filt)
    gain = open_loop_gain(fc, icp_a, kvco_hz_per_v, ratio, filt)
    return 180.0 + float(np.angle(gain, deg=True)), fc


# OPERATING POINTS
# Every band is judged over every segment of its tuning table inside the
# window, with the segment's slope as KVCO and the up current at both of its
# ends. The ratio is the one at which the loop locks there, f / fref.
def operating_points(params, window=(0.5, 1.2), ratios=RATIOS):
    volts = np.asarray(params.volts, dtype=float)
    pump = params.pump
    points = []
    for band, hertz in sorted(params.tuning_hz.items()):
        for k in range(len(volts) - 1):
            if volts[k] < window[0] - 1e-9 or volts[k + 1] > window[1] + 1e-9:
                continue
            kvco = (hertz[k + 1] - hertz[k]) / (volts[k + 1] - volts[k])
            for end in (k, k + 1):
                ratio = hertz[end] / params.fref_hz
                if not ratios.start <= ratio <= ratios.stop - 1:
                    continue
                icp = float(np.interp(volts[end], pump.volts, pump.i_up_a))
                points.append({"band": band, "vctrl": float(volts[end]), "segment": (float(volts[k]), float(volts[k + 1])),
                               "icp_a": icp, "kvco_hz_per_v": float(kvco), "ratio": float(ratio),
                               "f_hz": float(hertz[end])})
    if not points:
        raise ValueError("no band reaches a ratio of 7 to 14 inside the window")
    return points


def worst_margin(points, filt):
    judged = []
    for point in points:
        pm, fc = phase_margin(point["icp_a"], point["kvco_hz_per_v"], point["ratio"], filt)
        judged.append(dict(point, pm_deg=pm, fc_hz=fc))
    return min(judged, key=lambda point: point["pm_deg"]), judged


def gain_figures(params, window=(0.5, 1.2)):
    """KVCO/f per volt over each half of the window, and the spread of Icp KVCO/f."""
    volts = np.asarray(params.volts, dtype=float)
    centre = 0.5 * (window[0] + window[1])
    halves = {"low": [], "high": []}
    gains = []
    for hertz in params.tuning_hz.values():
        for k in range(len(volts) - 1):
            if volts[k] < window[0] - 1e-9 or volts[k + 1] > window[1] + 1e-9:
                continue
            kvco = (hertz[k + 1] - hertz[k]) / (volts[k + 1] - volts[k])
            half = "low" if volts[k + 1] <= centre + 1e-9 else "high"
            for end in (k, k + 1):
                relative = kvco / hertz[end]
                halves[half].append(relative)
                gains.append(float(np.interp(volts[end], params.pump.volts, params.pump.i_up_a)) * relative)
    if not halves["low"] or not halves["high"] or min(gains) <= 0:
        raise ValueError("the tuning table does not cover both halves of the window with a rising frequency")
    return {
        "kvco_per_v_low_min": min(halves["low"]),
        "kvco_per_v_low_max": max(halves["low"]),
        "kvco_per_v_high_min": min(halves["high"]),
        "kvco_per_v_high_max": max(halves["high"]),
        "gain_spread": max(gains) / min(gains),
    }

import numpy as np

RATIOS = range(7, 15)
SEARCH_HZ = (1e3, 1e9)


def filter_impedance(freq_hz, filt):
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    zero = filt.r1 + 1 / (s * filt.c1)
    third = filt.r3 + 1 / (s * filt.c3)
    at_pump = 1 / (s * filt.c2 + 1 / zero + 1 / third)
    return at_pump / (1 + s * filt.r3 * filt.c3)


# The divider's delay from the oscillator crossing to the div edge is a pure
# delay in the feedback path.
def open_loop_gain(freq_hz, icp_a, kvco_hz_per_v, ratio, filt, delay_s=0.0):
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    return icp_a * filter_impedance(freq_hz, filt) * kvco_hz_per_v / (ratio * s) * np.exp(-s * delay_s)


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


def phase_margin(icp_a, kvco_hz_per_v, ratio, filt, delay_s=0.0):
    if not (np.isfinite(delay_s) and 0 <= delay_s < 5e-9):
        raise ValueError(f"divider delay {delay_s} s is not physical")
    fc = crossover(icp_a, kvco_hz_per_v, ratio, filt)
    gain = open_loop_gain(fc, icp_a, kvco_hz_per_v, ratio, filt)
    return 180.0 + float(np.angle(gain, deg=True)) - 360.0 * fc * delay_s, fc


# OPERATING POINTS
# Every band is judged at levels inside the window, the table's own levels
# or every step volts, with the slope of the table segment that holds the
# level as KVCO (both segments at a table level) and the up current there.
# The ratio is the one at which the loop locks there, f / fref.
def judged_levels(volts, window, step):
    if step is None:
        return [float(v) for v in volts if window[0] - 1e-9 <= v <= window[1] + 1e-9]
    if not step > 0:
        raise ValueError(f"level step {step} V is not positive")
    count = int(round((window[1] - window[0]) / step))
    return [round(window[0] + k * step, 4) for k in range(count + 1)]


def operating_points(params, window=(0.5, 1.2), ratios=RATIOS, step=None):
    volts = np.asarray(params.volts, dtype=float)
    pump = params.pump
    points = []
    for band, hertz in sorted(params.tuning_hz.items()):
        for vctrl in judged_levels(volts, window, step):
            for k in range(len(volts) - 1):
                if volts[k] < window[0] - 1e-9 or volts[k + 1] > window[1] + 1e-9:
                    continue
                if not volts[k] - 1e-9 <= vctrl <= volts[k + 1] + 1e-9:
                    continue
                kvco = (hertz[k + 1] - hertz[k]) / (volts[k + 1] - volts[k])
                f_hz = float(np.interp(vctrl, volts, hertz))
                ratio = f_hz / params.fref_hz
                if not ratios.start <= ratio <= ratios.stop - 1:
                    continue
                icp = float(np.interp(vctrl, pump.volts, pump.i_up_a))
                points.append({"band": band, "vctrl": float(vctrl), "segment": (float(volts[k]), float(volts[k + 1])),
                               "icp_a": icp, "kvco_hz_per_v": float(kvco), "ratio": float(ratio), "f_hz": f_hz})
    if not points:
        raise ValueError("no band reaches a ratio of 7 to 14 inside the window")
    return points


def worst_margin(points, filt, delay_s=0.0):
    judged = []
    for point in points:
        pm, fc = phase_margin(point["icp_a"], point["kvco_hz_per_v"], point["ratio"], filt, delay_s)
        judged.append(dict(point, pm_deg=pm, fc_hz=fc))
    return min(judged, key=lambda point: point["pm_deg"]), judged


# LOCAL OSCILLATOR GAIN
# A table segment's slope averages the gain over 175 mV and hides the
# curvature of the tuning curve, so the margin is judged every JUDGED_STEP_V
# with the slope read locally, LOCAL_SPAN_V either side of the level. The
# span is half the step, so neighbouring levels share their reads.
#
# Only points whose segment margin lies within LOCAL_WINDOW_DEG of the least
# are judged locally. KVCO/f at a level moves smoothly and by a few per cent
# from band to band, so three reference bands are read at every such level
# and the other bands take KVCO/f interpolated between them. The
# CONFIRM_LEAST lowest estimates are then read themselves, and after them in
# rounds every estimate that LOCAL_GUARD times the largest error seen so far
# could put below the least read margin. The figure is the least read
# margin. An estimate must end above it by that much, and a point judged by
# its segment alone by LOCAL_GUARD times the largest move of a read, or the
# search fails.
JUDGED_STEP_V = 0.05
LOCAL_SPAN_V = 0.025
LOCAL_WINDOW_DEG = 4.0
LOCAL_GUARD = 1.5
REFERENCE_BANDS = 3
CONFIRM_LEAST = 3
CONFIRM_ROUNDS = 6
CONFIRM_FLOOR_DEG = 0.05


class MarginError(ValueError):
    pass


def local_candidates(judged, window_deg=LOCAL_WINDOW_DEG):
    least = min(point["pm_deg"] for point in judged)
    return sorted({(point["band"], point["vctrl"]) for point in judged if point["pm_deg"] <= least + window_deg})


def check_slope(key, value):
    if isinstance(value, bool) or not (isinstance(value, (int, float, np.floating)) and np.isfinite(value) and value > 0):
        raise MarginError(f"local KVCO at band {key[0]}, {key[1]:.3f} V is {value!r}, not a positive slope")
    return float(value)


def checked_reads(read_slopes, keys):
    slopes = read_slopes(list(keys))
    missing = [key for key in keys if key not in slopes]
    if missing:
        raise MarginError(f"no local KVCO read at {missing}")
    return {key: check_slope(key, slopes[key]) for key in keys}


def reference_bands(bands, count=REFERENCE_BANDS):
    bands = sorted(bands)
    picks = np.linspace(0, len(bands) - 1, min(count, len(bands)))
    return sorted({bands[int(round(k))] for k in picks})


def confirm_keys(estimate, read, judge, guard, first=True):
    """The least CONFIRM_LEAST estimates first, then every estimate that its error could put below the least read."""
    ranked = sorted((min(m for m, _ in judge(key, kvco)), key) for key, kvco in estimate.items() if key not in read)
    if first:
        return [key for _, key in ranked[:CONFIRM_LEAST]]
    errors = [abs(min(m for m, _ in judge(key, read[key])) - min(m for m, _ in judge(key, estimate[key])))
              for key in estimate if key in read]
    least = min(min(m for m, _ in judge(key, kvco)) for key, kvco in read.items() if judge(key, kvco))
    margin = guard * max(errors + [CONFIRM_FLOOR_DEG])
    return [key for value, key in ranked if value - margin < least]


def local_margin(points, filt, read_slopes, delay_s=0.0, window_deg=LOCAL_WINDOW_DEG, guard=LOCAL_GUARD,
                 tuning_hz=None, volts=None):
    """Least margin with local KVCO. read_slopes maps [(band, vctrl)] to {(band, vctrl): Hz/V}.

    tuning_hz and volts give f at a reference band's levels; without them
    every candidate is read."""
    _, coarse = worst_margin(points, filt, delay_s)
    wanted = local_candidates(coarse, window_deg)
    by_key = {}
    for point in coarse:
        by_key.setdefault((point["band"], point["vctrl"]), []).append(point)

    def judge(key, kvco):
        return [phase_margin(point["icp_a"], kvco, point["ratio"], filt, delay_s) for point in by_key.get(key, [])]

    # reference bands, then estimates
    read, estimate = {}, {}
    if tuning_hz is not None:
        bands = sorted({band for band, _ in wanted})
        references = reference_bands(bands)
        levels = sorted({vctrl for _, vctrl in wanted})
        read.update(checked_reads(read_slopes, [(band, v) for band in references for v in levels]))

        def hz(band, v):
            return float(np.interp(v, volts, tuning_hz[band]))

        for key in wanted:
            if key in read:
                continue
            band, v = key
            relative = [read[(ref, v)] / hz(ref, v) for ref in references]
            estimate[key] = float(np.interp(band, references, relative)) * hz(band, v)
        read.update(checked_reads(read_slopes, confirm_keys(estimate, read, judge, guard)))
        for _ in range(CONFIRM_ROUNDS):
            more = confirm_keys(estimate, read, judge, guard, first=False)
            if not more:
                break
            read.update(checked_reads(read_slopes, more))
    else:
        read.update(checked_reads(read_slopes, wanted))

    # read points give the figure
    local, moves, errors = [], [], []
    for key in wanted:
        if key not in read:
            continue
        for point in by_key[key]:
            fresh = {name: value for name, value in point.items() if name not in ("pm_deg", "fc_hz")}
            fresh.update(kvco_hz_per_v=read[key], segment_kvco_hz_per_v=point["kvco_hz_per_v"],
                         segment_pm_deg=point["pm_deg"])
            pm, fc = phase_margin(fresh["icp_a"], fresh["kvco_hz_per_v"], fresh["ratio"], filt, delay_s)
            fresh.update(pm_deg=pm, fc_hz=fc)
            local.append(fresh)
            moves.append(abs(pm - point["pm_deg"]))
            if key in estimate:
                guessed, _ = phase_margin(point["icp_a"], estimate[key], point["ratio"], filt, delay_s)
                errors.append(abs(pm - guessed))
    worst = min(local, key=lambda point: point["pm_deg"])

    estimated = [min(m for m, _ in judge(key, kvco)) for key, kvco in estimate.items() if key not in read]
    if estimated and min(estimated) - guard * max(errors) < worst["pm_deg"]:
        raise MarginError(f"an estimated point at {min(estimated):.2f} deg may lie below the least read margin "
                          f"{worst['pm_deg']:.2f} deg, since estimates missed a read by up to {max(errors):.2f} deg")
    unread = [point["pm_deg"] for point in coarse if (point["band"], point["vctrl"]) not in read
              and (point["band"], point["vctrl"]) not in estimate]
    if unread and min(unread) - guard * max(moves) < worst["pm_deg"]:
        raise MarginError(f"an unread point at {min(unread):.2f} deg by its segment slope may lie below the least "
                          f"local margin {worst['pm_deg']:.2f} deg, since local reads moved a margin by up to "
                          f"{max(moves):.2f} deg; widen the window of local reads")
    return worst, local, {"points": len(coarse), "read": len(read), "estimated": len(estimated),
                          "largest_move_deg": max(moves), "largest_estimate_error_deg": max(errors, default=0.0),
                          "segment_worst_deg": min(point["pm_deg"] for point in coarse)}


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

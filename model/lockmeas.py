import numpy as np

RATIO_MIN = 4
RATIO_MAX = 15


class MeasurementError(Exception):
    pass


# WAVEFORMS

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Time axis and vectors of an ngspice wrdata file (time v1 time v2 ...)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error

    rows = []
    width = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue

        # wr_vecnames puts one line of names above the data
        if width is None and not any(_is_number(field) for field in fields):
            width = len(fields)
            continue

        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers") from None
        if width is None:
            width = len(row)
        if len(row) != width or width < 2 or width % 2:
            raise MeasurementError(f"{path}:{number}: {len(row)} columns, expected {width} in time/value pairs")
        rows.append(row)

    if not rows:
        raise MeasurementError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: value not finite")

    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise MeasurementError(f"{path}: time columns differ")
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise MeasurementError(f"{path}: time goes backwards after t = {time[backwards[0]]:.6e}")
    return time, data[:, 1::2].T


def rising_edges(time, volts, threshold):
    below = volts < threshold
    index = np.flatnonzero(below[:-1] & ~below[1:])
    v0, v1 = volts[index], volts[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


# RATIO RECORD

def read_ratio_record(path):
    """Times and ratios of the co-simulation's record, one line per div rising edge."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error

    times = []
    ratios = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            time = float(fields[0])
            ratio = int(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: expected 'time_s ratio', got {line.strip()!r}") from None
        if not np.isfinite(time):
            raise MeasurementError(f"{path}:{number}: time not finite")
        if not RATIO_MIN <= ratio <= RATIO_MAX:
            raise MeasurementError(f"{path}:{number}: ratio {ratio} outside {RATIO_MIN} to {RATIO_MAX}")
        times.append(time)
        ratios.append(ratio)

    if not times:
        raise MeasurementError(f"{path}: no records")
    times = np.array(times)
    if np.any(np.diff(times) <= 0):
        raise MeasurementError(f"{path}: record times not increasing")
    return times, np.array(ratios)


def match_ratios(div_edges, record_times, record_ratios, tolerance):
    """Ratio of the divider cycle starting at each div edge, 0 where the record has none."""
    if len(div_edges) < 2:
        raise MeasurementError("fewer than 2 div edges")

    after = np.clip(np.searchsorted(div_edges, record_times), 1, len(div_edges) - 1)
    before = after - 1
    nearest = np.where(np.abs(record_times - div_edges[before]) <= np.abs(record_times - div_edges[after]),
                       before, after)
    distance = np.abs(record_times - div_edges[nearest])

    far = np.flatnonzero(distance > tolerance)
    if far.size:
        first = far[0]
        raise MeasurementError(f"record at t = {record_times[first]:.6e} is {distance[first] * 1e9:.3f} ns "
                               f"from the nearest div edge ({far.size} records beyond {tolerance * 1e9:g} ns)")
    if np.unique(nearest).size != nearest.size:
        raise MeasurementError("two records match one div edge")

    ratios = np.zeros(len(div_edges), dtype=int)
    ratios[nearest] = record_ratios
    return ratios


# LOCK FIGURES

def count_slips(ref_edges, div_edges, start=0.0):
    """Reference intervals after start holding no div edge, and holding two or more."""
    ref = ref_edges[ref_edges >= start]
    if len(ref) < 2:
        raise MeasurementError("fewer than 2 reference edges after the start")
    inside = np.diff(np.searchsorted(div_edges, ref))
    return int(np.sum(inside == 0)), int(np.sum(inside >= 2))


def count_errors(vco_edges, div_edges, ratios, start=0.0):
    """Divider cycles after start whose length in oscillator periods is not the recorded ratio."""
    begin = int(np.searchsorted(div_edges, start))
    edges = div_edges[begin:]
    cycle_ratios = ratios[begin:len(div_edges) - 1]
    if len(edges) < 2:
        raise MeasurementError("fewer than 2 div edges after the start")
    if np.any(cycle_ratios == 0):
        raise MeasurementError("a divider cycle has no ratio in the record")
    if len(vco_edges) == 0 or vco_edges[0] > edges[0] or vco_edges[-1] < edges[-1]:
        raise MeasurementError("the oscillator edges do not span the div edges")
    counts = np.diff(np.searchsorted(vco_edges, edges))
    return int(np.sum(counts != cycle_ratios))


def paired_edges(ref_edges, div_edges, ratios, start=0.0):
    """Reference edges after start, the div edges paired with them, and the ratio of each cycle between."""
    ref = ref_edges[ref_edges >= start]
    if len(ref) < 2:
        raise MeasurementError("fewer than 2 reference edges after the start")

    # pair edges from the div edge nearest the first reference edge
    first = int(np.argmin(np.abs(div_edges - ref[0])))
    div = div_edges[first:]
    count = min(len(ref), len(div))
    if count < 2:
        raise MeasurementError("fewer than 2 div edges after the start")
    cycle_ratios = ratios[first:first + count - 1]
    unrecorded = np.flatnonzero(cycle_ratios == 0)
    if unrecorded.size:
        raise MeasurementError(f"div edge at t = {div[unrecorded[0]]:.6e} has no ratio in the record")
    return ref[:count], div[:count], cycle_ratios


def displacement(cycle_ratios, n, frac, vco_period):
    """Modulator displacement of each div edge from the first, Tvco times the sum of (ratio - N - F)."""
    return vco_period * np.concatenate(([0.0], np.cumsum(np.asarray(cycle_ratios) - n - frac)))


def phase_error(ref_edges, div_edges, ratios, n, frac, start=0.0):
    """Paired reference edges and the div lag less the modulator displacement."""
    ref, div, cycle_ratios = paired_edges(ref_edges, div_edges, ratios, start)
    vco_period = (ref[-1] - ref[0]) / (len(ref) - 1) / (n + frac)
    return ref, (div - ref) - displacement(cycle_ratios, n, frac, vco_period)


def running_means(values, length):
    return np.convolve(values, np.ones(length) / length, mode="valid")


# The loop's own response to the modulator has its pattern near F = 0.1 at 5
# and 10 MHz, where block means have nulls. That response is taken out first,
# and what remains is smoothed by two one-pole sections, which have no null.
SMOOTHING_CYCLES = 1.5


def smoothed(values, cycles=SMOOTHING_CYCLES):
    gain = 1 - np.exp(-1 / cycles)
    result = np.asarray(values, dtype=float)
    for _ in range(2):
        level, stage = result[0], np.empty_like(result)
        for index, value in enumerate(result):
            level += gain * (value - level)
            stage[index] = level
        result = stage
    return result


def residual(error, response, tail, applied_error):
    """Peak-to-peak over the last tail cycles of the smoothed error less the loop's response to the ratio record."""
    error = np.asarray(error, dtype=float)
    response = np.asarray(response, dtype=float)
    if response.shape != error.shape:
        raise MeasurementError(f"response to the ratio record has {response.shape} cycles, the run {error.shape}")
    if not np.all(np.isfinite(response)):
        raise MeasurementError("response to the ratio record not finite")
    if not 2 <= tail <= len(error):
        raise MeasurementError(f"a {tail}-cycle window in {len(error)} cycles")
    return 100.0 * np.ptp(smoothed(error - response)[-tail:]) / abs(applied_error)


def lock_figures(ref_edges, div_edges, ratios, n, frac, applied_error, response, start=0.0, block=20,
                 window=0.5e-6, band=0.05):
    """response(cycle_ratios) gives the phase error of the loop started in lock on that ratio record."""
    if not np.isfinite(applied_error) or applied_error == 0:
        raise MeasurementError(f"applied error {applied_error!r} is not a time")
    ref, div, cycle_ratios = paired_edges(ref_edges, div_edges, ratios, start)
    count = len(ref)
    ref_period = (ref[-1] - ref[0]) / (count - 1)
    error = (div - ref) - displacement(cycle_ratios, n, frac, ref_period / (n + frac))
    tail = int(round(window / ref_period))
    if tail < block or count < tail + block:
        raise MeasurementError(f"{count} paired edges, too few for a {tail}-cycle window of {block}-cycle means")

    means = running_means(error, block)
    ends = ref[block - 1:]
    final = error[-tail:].mean()

    # The residual is a share of the applied error, so a start that lost most of it would pass unseen.
    initial = error[0] - final
    if not 0.5 <= initial / applied_error <= 1.5:
        raise MeasurementError(f"start error {initial * 1e9:.3f} ns against {applied_error * 1e9:.3f} ns applied")
    quantization = response(cycle_ratios)

    # undershoot and tail of the step
    deviation = (error - final) / initial
    crossing = int(np.argmax(deviation < 0)) if np.any(deviation < 0) else count - 1
    peak = crossing + int(np.argmax(-deviation[crossing:]))
    outside = np.flatnonzero(np.abs(means - final) > band * initial)
    settle_end = ends[outside[-1]] if outside.size else ends[0]

    missing, extra = count_slips(ref_edges, div_edges, start)
    return {
        "residual_pct": residual(error, quantization, tail, applied_error),
        "initial_error_s": initial,
        "applied_error_s": applied_error,
        "final_error_s": final,
        "final_lag_s": float(np.mean((div - ref)[-tail:])),
        "undershoot_pct": 100.0 * max(0.0, -deviation[peak]),
        "undershoot_s": ref[peak] - ref[0],
        "tail_s": max(0.0, settle_end - ref[peak]),
        "edge_s": ref,
        "lag_s": div - ref,
        "ratios": cycle_ratios,
        "error_s": error,
        "response_s": np.asarray(quantization, dtype=float),
        "mean_end_s": ends,
        "mean_s": means,
        "missing_slips": missing,
        "extra_slips": extra,
        "slips": missing + extra,
    }


# MODEL AGAINST TRANSISTORS

def step_comparison(measured, modelled, applied_error):
    """Lag change of the measured run over the model's, and their rms difference as a share of the applied error."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.shape != modelled.shape or measured.ndim != 1 or len(measured) < 2:
        raise MeasurementError(f"lag trajectories of {measured.shape} and {modelled.shape} cycles do not compare")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise MeasurementError("lag trajectory not finite")
    model_change = modelled[0] - modelled[-1]
    if abs(model_change) < 0.1 * abs(applied_error):
        raise MeasurementError(f"the model corrects only {model_change * 1e12:.1f} ps, too little to judge against")
    return {
        "ratio": (measured[0] - measured[-1]) / model_change,
        "error_pct": 100.0 * np.sqrt(np.mean((measured - modelled) ** 2)) / abs(applied_error),
    }


# GAIN AND DELAY FIT
# Any two loops that have settled agree late in a run, so an rms difference
# alone passes a model with twice the gain. The model is fitted instead to
# the measured step with one gain scale and one delay, each run referred to
# its own settled level. The transistor run ends before it settles, and the
# whole loop settles up to a few hundred picoseconds from the settling run,
# whose oscillator and divider are behavioural. Its level is therefore fitted
# too, within a quarter of the applied error of the settling run's. The
# figure is the fitted gain's distance from 1 and the rms that the fit
# leaves, added in quadrature.
FIT_GAINS = (0.25, 4.0)
FIT_GRID = 25
FIT_DELAY_CYCLES = 2.0
FIT_DELAY_STEP = 0.02
FIT_LEVEL_SHARE = 0.25


def delayed(trajectory, delay, count):
    """The trajectory delay cycles later, held at its start before it."""
    cycles = np.arange(len(trajectory))
    return np.interp(np.arange(count) - delay, cycles, trajectory, left=trajectory[0])


def fit_model(measured, settled, simulate, applied_error):
    """simulate(gain, step, count) gives count cycles of the model's phase error less its own settled level,
    started step from it, with every current of the pump scaled by gain. settled is the level that the
    settling run settled to."""
    measured = np.asarray(measured, dtype=float)
    if measured.ndim != 1 or len(measured) < 5 or not np.all(np.isfinite(measured)) or not np.isfinite(settled):
        raise MeasurementError(f"measured step of shape {measured.shape} from {settled!r} does not fit")
    if not np.isfinite(applied_error) or applied_error == 0:
        raise MeasurementError(f"applied error {applied_error!r} is not a time")
    step = measured[0] - settled
    if not 0.5 <= step / applied_error <= 1.5:
        raise MeasurementError(f"start error {step * 1e9:.3f} ns against {applied_error * 1e9:.3f} ns applied")
    count = len(measured) + int(np.ceil(FIT_DELAY_CYCLES))
    limit = FIT_LEVEL_SHARE * abs(applied_error)
    delays = np.arange(-FIT_DELAY_CYCLES, FIT_DELAY_CYCLES + FIT_DELAY_STEP / 2, FIT_DELAY_STEP)

    def model(gain, start):
        modelled = np.asarray(simulate(gain, start, count), dtype=float)
        if modelled.shape != (count,) or not np.all(np.isfinite(modelled)):
            raise MeasurementError(f"the model gave {modelled.shape} cycles for {count}")
        return modelled

    # The model is linear in its step near the run's, so two runs give it for
    # every level, and for each delay the best level follows by least squares.
    trials = {}

    def rms_at(log_gain):
        if log_gain not in trials:
            gain = float(np.exp(log_gain))
            first, second = model(gain, step), model(gain, step + limit)
            slope = (second - first) / limit
            base = first - slope * step
            best = None
            for delay in delays:
                unit, offset = delayed(slope, delay, len(measured)), delayed(base, delay, len(measured))
                target = measured - settled - offset - unit * step
                lever = 1 - unit
                level = float(np.clip(np.dot(lever, target) / max(np.dot(lever, lever), 1e-30), -limit, limit))
                rms = float(np.sqrt(np.mean((target - level * lever) ** 2)))
                if best is None or rms < best[0]:
                    best = (rms, float(delay), level)
            trials[log_gain] = best
        return trials[log_gain][0]

    # coarse grid, then golden section around its best point
    grid = np.linspace(np.log(FIT_GAINS[0]), np.log(FIT_GAINS[1]), FIT_GRID)
    best = int(np.argmin([rms_at(value) for value in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    golden = (np.sqrt(5) - 1) / 2
    for _ in range(16):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if rms_at(left) <= rms_at(right):
            high = right
        else:
            low = left
    log_gain = min(trials, key=lambda value: trials[value][0])
    rms, delay, level = trials[log_gain]
    gain = float(np.exp(log_gain))
    rest = 100.0 * rms / abs(applied_error)
    return {
        "gain": gain,
        "delay_cycles": delay,
        "level_s": level,
        "rest_pct": rest,
        "error_pct": float(np.hypot(100.0 * (gain - 1), rest)),
    }


def measure(wrdata_path, record_path, n, frac, vdd, applied_error, response, start=0.0, ref_vector=0, div_vector=1,
            tolerance=1e-9):
    time, vectors = read_wrdata(wrdata_path)
    for index in (ref_vector, div_vector):
        if not 0 <= index < len(vectors):
            raise MeasurementError(f"{wrdata_path}: vector {index} not present ({len(vectors)} vectors)")
    ref_edges = rising_edges(time, vectors[ref_vector], vdd / 2)
    div_edges = rising_edges(time, vectors[div_vector], vdd / 2)

    record_times, record_ratios = read_ratio_record(record_path)
    ratios = match_ratios(div_edges, record_times, record_ratios, tolerance)
    return lock_figures(ref_edges, div_edges, ratios, n, frac, applied_error, response, start)

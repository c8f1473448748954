import json
import resource
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import blocks, linear, mash
from model import noise_decks as decks

BOLTZMANN = 1.380649e-23
BAND_HZ = (10e3, 50e6)
GRID_POINTS = 400
TARGETS_HZ = (0.81e9, 1.03e9, 1.19e9)
FRACTION_BITS = 16
WORKERS = 2

# ASSUMED FLOORS
# Neither the reference nor the divider edges are simulated. Both are taken as a flat
# floor at the phase detector input.
REFERENCE_FLOOR_DBC = -150.0
DIVIDER_FLOOR_DBC = -150.0

# RING
RING_NODES = 6               # three differential stages, alike by construction
ISF_PHASES = 24
ISF_DOUBLED_EVERY = 3        # every third phase is kicked again at twice the charge
KICK_CHARGE_C = 2e-15
KICK_SPACING_PERIODS = 4
KICK_SETTLE_PERIODS = 1.5
LINEARITY_TOLERANCE = 0.1
NOISE_PHASES = 16
FLICKER_HZ = 1e4

# MODULATOR
MASH_ORDER = 2
QUANTIZATION_CYCLES = 1 << 18
QUANTIZATION_SEGMENT = 1 << 15
QUANTIZATION_SKIP = 1024

SOURCES = ("ring_white", "ring_flicker", "current_path", "pump", "filter", "reference", "divider", "quantization")


class NoiseError(blocks.BenchError):
    pass


# INTEGRATION
def frequency_grid(points=GRID_POINTS):
    return np.geomspace(BAND_HZ[0], BAND_HZ[1], points)


def band_power(freq, density):
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    inside = (freq >= BAND_HZ[0] * (1 - 1e-9)) & (freq <= BAND_HZ[1] * (1 + 1e-9))
    if inside.sum() < 2 or not np.all(np.isfinite(density[inside])) or np.any(density[inside] < 0):
        raise NoiseError("density missing, negative or not finite inside the band")
    f, s = freq[inside], density[inside]
    return float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(f)))


def one_sided_psd(samples, rate, segment):
    """Welch estimate with a Hann window and half overlap, in units squared per Hz."""
    x = np.asarray(samples, float)
    if x.size < 2 * segment or not np.all(np.isfinite(x)):
        raise NoiseError(f"{x.size} samples are too few or not finite for segments of {segment}")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(segment) / segment)
    starts = range(0, x.size - segment + 1, segment // 2)
    total = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = x[start:start + segment]
        total += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    density = 2 * total / (len(starts) * rate * np.sum(window ** 2))
    density[0] /= 2
    density[-1] /= 2
    return np.fft.rfftfreq(segment, 1 / rate), density


def interpolate_log(freq_in, density_in, freq):
    freq_in, density_in = np.asarray(freq_in, float), np.asarray(density_in, float)
    if np.any(density_in <= 0) or freq[0] < freq_in[0] * (1 - 1e-9) or freq[-1] > freq_in[-1] * (1 + 1e-9):
        raise NoiseError("noise spectrum does not cover the band or is not positive")
    return np.exp(np.interp(np.log(freq), np.log(freq_in), np.log(density_in)))


# Onto a coarser logarithmic grid each point takes the mean of the uniform bins around it, so
# that a tone keeps its weight in the plot. Where the grid is finer than the bins it interpolates.
def bin_average(freq_in, density_in, freq):
    edges = np.sqrt(freq[1:] * freq[:-1])
    slot = np.searchsorted(edges, freq_in)
    counts = np.bincount(slot, minlength=freq.size)[:freq.size]
    sums = np.bincount(slot, weights=density_in, minlength=freq.size)[:freq.size]
    return np.where(counts > 0, sums / np.maximum(counts, 1), np.interp(freq, freq_in, density_in))


# LOOP TRANSFERS
def transfers(gain):
    closed = gain / (1 + gain)
    return {"input": np.abs(closed) ** 2, "vco": np.abs(1 / (1 + gain)) ** 2}


def input_referred_pump(s_current, icp):
    return s_current * (2 * np.pi / icp) ** 2


def floor_rad2(dbc):
    return 2 * 10 ** (dbc / 10)


# FILTER RESISTORS
# The filter is R1 in series with C1 and C2 to ground at cpout, then R3 to vctrl with C3.
def filter_transfers(freq, filt):
    s = 2j * np.pi * np.asarray(freq, float)
    y1 = 1 / (filt.r1 + 1 / (s * filt.c1))
    y2 = s * filt.c2
    y3 = 1 / filt.r3
    y4 = s * filt.c3
    det = (y1 + y2 + y3) * (y3 + y4) - y3 ** 2
    impedance = y3 / det
    from_r1 = y1 * y3 / det
    from_r3 = y3 * (y1 + y2) / det
    return impedance, from_r1, from_r3


def filter_vctrl_noise(freq, filt, temp_c):
    _, from_r1, from_r3 = filter_transfers(freq, filt)
    thermal = 4 * BOLTZMANN * (temp_c + 273.15)
    return thermal * (filt.r1 * np.abs(from_r1) ** 2 + filt.r3 * np.abs(from_r3) ** 2)


def vctrl_to_phase(freq, s_vctrl, kvco_hz_per_v):
    return s_vctrl * (kvco_hz_per_v / np.asarray(freq, float)) ** 2


# PUMP
def pump_duties(i_up, i_dn, i_bleed, reset_s, fref_hz):
    """Shares of the reference cycle with the up and the down source switched to the output in lock."""
    period = 1 / fref_hz
    offset = (i_bleed * period - (i_up - i_dn) * reset_s) / i_up
    if not 0 < offset < period - reset_s or reset_s <= 0:
        raise NoiseError(f"no lock with the bleed: up leads by {offset * 1e9:.3f} ns, reset {reset_s * 1e9:.3f} ns")
    return (reset_s + offset) / period, reset_s / period


def pump_average(s_off, s_up, s_dn, duty_up, duty_dn):
    return s_off + duty_up * (s_up - s_off) + duty_dn * (s_dn - s_off)


# CURRENT PATH
def current_path_phase(freq, s_iosc, hz_per_a):
    return hz_per_a ** 2 * s_iosc / np.asarray(freq, float) ** 2


# MODULATOR QUANTIZATION
def quantization_closed_form(freq, fref_hz, order=MASH_ORDER):
    shaping = (2 * np.sin(np.pi * np.asarray(freq, float) / fref_hz)) ** (2 * (order - 1))
    return (2 * np.pi) ** 2 / (6 * fref_hz) * shaping


def quantization_error(n, f_code, cycles=QUANTIZATION_CYCLES):
    """Accumulated timing error of the div edges, in oscillator periods."""
    ratios = np.array(mash.ratios(n, f_code, cycles + QUANTIZATION_SKIP), float)[QUANTIZATION_SKIP:]
    return np.cumsum(ratios - (n + f_code / 2 ** FRACTION_BITS))


def quantization_phase(n, f_code, fref_hz):
    freq, density = one_sided_psd(quantization_error(n, f_code), fref_hz, QUANTIZATION_SEGMENT)
    return freq, (2 * np.pi) ** 2 * density


# RING IMPULSE SENSITIVITY
def crossings(time, signal):
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    above = signal > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0), v1 > v0


def kick_shifts(cross_times, rising, kick_times, period, start_s, guard_s):
    """Lasting phase shift in rad left by each kick, and the phase of the cycle at which it landed.

    Every crossing gets a half-period index. For each kick, the settled crossings of the stretches
    before it, after it and after the next kick are fitted with a quadratic trend, an offset for
    falling edges and a step at each kick inside the window. The trend takes up the slow drift
    of the bias, which over a few hundred nanoseconds moves the edges more than a kick does.
    """
    cross_times, rising = np.asarray(cross_times, float), np.asarray(rising, bool)
    kick_times = np.asarray(kick_times, float)
    if cross_times.size < 4 or np.any(rising[1:] == rising[:-1]):
        raise NoiseError("zero crossings missing or not alternating; the ring did not run cleanly")
    count = len(kick_times)
    stretch = np.searchsorted(kick_times, cross_times)
    since = cross_times - kick_times[np.maximum(stretch - 1, 0)]
    ahead = kick_times[np.minimum(stretch, count - 1)] - cross_times
    settled = (stretch == 0) | (since > KICK_SETTLE_PERIODS * period)
    clear = (stretch == count) | (ahead > guard_s)
    use = (cross_times > start_s) & settled & clear
    # the stretch before the first kick is long, and only its end is near the first kick
    use &= (stretch > 0) | (cross_times > kick_times[0] - KICK_SPACING_PERIODS * period)
    counts = np.bincount(stretch[use], minlength=count + 1)
    if np.any(counts < 3):
        raise NoiseError(f"too few settled crossings between kicks: {counts.tolist()}")

    index = np.arange(cross_times.size, dtype=float)
    shifts, local_periods, residuals = np.empty(count), np.empty(count), []
    for k in range(count):
        window = use & (stretch >= k) & (stretch <= k + 2)
        c = index[window] - index[window].mean()
        columns = [np.ones(c.size), c, c ** 2, (~rising[window]).astype(float)]
        steps = [j for j in (k, k + 1) if j < count]
        columns += [(stretch[window] > j).astype(float) for j in steps]
        design = np.column_stack(columns)
        solution, *_ = np.linalg.lstsq(design, cross_times[window], rcond=None)
        residuals.append(cross_times[window] - design @ solution)
        local_periods[k] = 2 * solution[1]
        shifts[k] = -2 * np.pi * solution[4] / local_periods[k]

    phases = np.empty(count)
    rises = cross_times[rising]
    for k, t in enumerate(kick_times):
        before = rises[rises < t]
        if before.size == 0:
            raise NoiseError("a kick lands before the first rising crossing")
        phases[k] = ((t - before[-1]) / local_periods[k]) % 1.0
    residual = float(np.sqrt(np.mean(np.concatenate(residuals) ** 2)))
    return shifts, phases, float(np.median(local_periods)), residual


def kick_linearity(single, doubled):
    """Least-squares slope of the shifts of doubled kicks against those of single kicks at the same phase."""
    single, doubled = np.asarray(single, float), np.asarray(doubled, float)
    if single.size < 3 or single.shape != doubled.shape:
        raise NoiseError("at least three kick pairs are needed for the linearity check")
    if not (np.all(np.isfinite(single)) and np.all(np.isfinite(doubled))) or not np.any(single):
        raise NoiseError("kick shifts are missing or all zero")
    return float(np.sum(single * doubled) / np.sum(single * single))


def check_linearity(ratio):
    if abs(ratio / 2 - 1) > LINEARITY_TOLERANCE:
        raise NoiseError(f"doubling the kick scaled the shift by {ratio:.3f}, not 2: kicks are not small")


def periodic_resample(phase, value, grid):
    phase, value = np.asarray(phase, float) % 1.0, np.asarray(value, float)
    order = np.argsort(phase)
    phase, value = phase[order], value[order]
    if np.any(np.diff(phase) <= 0):
        raise NoiseError("two samples share one phase")
    wrapped = np.concatenate([phase - 1, phase, phase + 1])
    return np.interp(grid, wrapped, np.tile(value, 3))


def ring_phase(freq, isf_phase, isf, noise_phase, white, flicker, nodes=RING_NODES):
    """White and flicker parts of the free-running phase noise. isf in rad/C, white in A^2/Hz, flicker
    as the coefficient b of b/f in A^2."""
    grid = (np.arange(720) + 0.5) / 720
    h = periodic_resample(isf_phase, isf, grid)
    s_white = periodic_resample(noise_phase, white, grid)
    s_flicker = periodic_resample(noise_phase, flicker, grid)
    if np.any(s_white < 0) or np.any(s_flicker < 0):
        raise NoiseError("negative noise density at a bias point")
    omega = 2 * np.pi * np.asarray(freq, float)
    white_part = nodes * np.mean(h ** 2 * s_white) / omega ** 2
    flicker_part = nodes * np.mean(h * np.sqrt(s_flicker)) ** 2 / (np.asarray(freq, float) * omega ** 2)
    return white_part, flicker_part


def split_flicker(freq, density, flicker_hz=FLICKER_HZ, white_hz=None):
    """Two-point split of a density into white + b/f, from its values nearest flicker_hz and white_hz."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    low = np.argmin(np.abs(np.log(freq / flicker_hz)))
    high = np.argmax(freq) if white_hz is None else np.argmin(np.abs(np.log(freq / white_hz)))
    b = (density[low] - density[high]) / (1 / freq[low] - 1 / freq[high])
    white = density[high] - b / freq[high]
    return max(white, 0.0), max(b, 0.0)


def isf_samples(shifts, phases, charges):
    """Sensitivity in rad/C at each kicked phase. A doubled kick is merged with its single twin."""
    shifts, phases, charges = (np.asarray(v, float) for v in (shifts, phases, charges))
    doubled = np.nonzero(charges > 1.5 * charges.min())[0]
    keep = np.ones(shifts.size, bool)
    isf = shifts / charges
    merged = isf.copy()
    for k in doubled:
        single = k - 1
        pair = charges[[single, k]]
        merged[single] = np.dot(shifts[[single, k]], pair) / np.dot(pair, pair)
        keep[k] = False
    return phases[keep], merged[keep], shifts[doubled - 1], shifts[doubled]


# COMBINATION
def combine(variance, output_hz):
    """Per-source and total rms jitter in ps, and each source's share of the total variance."""
    scale = 1e12 / (2 * np.pi * output_hz)
    total = sum(variance[name] for name in SOURCES)
    if not total > 0:
        raise NoiseError("no noise in the band")
    sources_ps = {name: float(np.sqrt(variance[name]) * scale) for name in SOURCES}
    shares = {name: variance[name] / total for name in SOURCES}
    return sources_ps, float(np.sqrt(total) * scale), shares


def worst_target(targets):
    return max(targets, key=lambda entry: entry["total_ps"])


# LOCK POINT
@dataclass
class LockPoint:
    target_hz: float
    n: int
    f_code: int
    ratio: float
    output_hz: float
    band: int
    vctrl: float
    kvco: float
    i_up: float
    i_dn: float
    i_bleed: float

    @property
    def icp(self):
        return 0.5 * (self.i_up + self.i_dn)


def band_counts(hz, target_hz, cycles):
    return int(np.floor(cycles * hz / target_hz))


def preset_hz(corner, folder, params, band, cache):
    if band not in cache:
        table = params.tuning_hz.get(band)
        if table is not None:
            cache[band] = float(np.interp(params.pump.preset_v, params.volts, table))
        else:
            cache[band] = blocks.oscillator_hz(corner, folder, band, params.pump.preset_v)
    return cache[band]


def search_band(corner, folder, params, target_hz, cache):
    band = 0
    for bit in reversed(range(5)):
        trial = band | 1 << bit
        if band_counts(preset_hz(corner, folder, params, trial, cache), target_hz, 64) <= 64:
            band = trial
    if band < 31:
        here = abs(band_counts(preset_hz(corner, folder, params, band, cache), target_hz, 256) - 256)
        above = abs(band_counts(preset_hz(corner, folder, params, band + 1, cache), target_hz, 256) - 256)
        if above < here:
            band += 1
    return band


# KVCO is read locally at the lock voltage (blocks.local_slopes), not from the
# table's segments, which average over 175 mV.
def table_slope_reader(corner, folder, params):
    def read(band, vctrl):
        slopes, _ = blocks.local_slopes(corner, folder, params, [(band, vctrl)], name="jitter_local", workers=1)
        return slopes[(band, vctrl)]
    return read


def lock_point(corner, folder, params, target_hz, cache, read_slope=None):
    ratio_exact = target_hz / params.fref_hz
    n = int(np.floor(ratio_exact))
    f_code = int(round((ratio_exact - n) * 2 ** FRACTION_BITS))
    ratio = n + f_code / 2 ** FRACTION_BITS
    output_hz = ratio * params.fref_hz
    band = search_band(corner, folder, params, output_hz, cache)
    volts = np.asarray(params.volts, float)
    if band in params.tuning_hz:
        hz = np.asarray(params.tuning_hz[band], float)
    else:
        volts, tables = blocks.tuning_table(corner, folder, [band], params.volts)
        hz = np.asarray(tables[band], float)
    if np.any(np.diff(hz) <= 0) or not hz[0] <= output_hz <= hz[-1]:
        raise NoiseError(f"band {band} spans {hz[0] / 1e9:.4f} to {hz[-1] / 1e9:.4f} GHz "
                         f"and misses {output_hz / 1e9:.4f} GHz")
    vctrl = float(np.interp(output_hz, hz, volts))
    read_slope = read_slope or table_slope_reader(corner, folder, params)
    kvco = float(read_slope(band, vctrl))
    if not (np.isfinite(kvco) and kvco > 0):
        raise NoiseError(f"local KVCO at band {band}, {vctrl:.3f} V is {kvco}")
    pump = [float(np.interp(vctrl, params.pump.volts, values))
            for values in (params.pump.i_up_a, params.pump.i_dn_a, params.pump.i_bleed_a)]
    return LockPoint(target_hz, n, f_code, ratio, output_hz, band, vctrl, kvco, *pump)


# OSCILLATOR MEASUREMENTS
def cycle_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], values[inside]
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def measure_ring(corner, folder, point):
    plan = decks.kick_plan(point.output_hz, ISF_PHASES, ISF_DOUBLED_EVERY, KICK_CHARGE_C, KICK_SPACING_PERIODS)
    wave = decks.run_isf(corner, folder, point.band, point.vctrl, plan)
    times, rising = crossings(wave["time"], wave["p1"] - wave["n1"])
    shifts, phases, period, residual = kick_shifts(times, rising, plan.times, 1 / point.output_hz,
                                                     plan.start_s, plan.width_s)
    isf_phase, isf, single, doubled = isf_samples(shifts, phases, plan.charges)
    linearity = kick_linearity(single, doubled)
    check_linearity(linearity)

    # bias points over the last settled cycle before the first kick
    before = times[rising & (times > plan.start_s) & (times < plan.times[0])]
    if before.size < 2:
        raise NoiseError("no settled cycle before the first kick")
    sample_phase = np.arange(NOISE_PHASES) / NOISE_PHASES
    instants = before[-2] + sample_phase * (before[-1] - before[-2])
    held = {node: np.interp(instants, wave["time"], wave[node]) for node in decks.RING_NODES + ("iosc",)}
    iosc_mean = cycle_mean(wave["time"], wave["iosc"], before[0], before[-1])
    freq, spectra = decks.run_ring_noise(corner, folder, point.band, held)
    white, flicker = np.array([split_flicker(freq, s, white_hz=point.output_hz) for s in spectra]).T
    return {
        "isf_phase": isf_phase, "isf": isf, "noise_phase": sample_phase, "white": white, "flicker": flicker,
        "linearity": linearity, "run_hz": 1 / period, "fit_residual_s": residual, "iosc_v": iosc_mean,
        "isf_peak": float(np.max(np.abs(isf))),
        "isf_mean": float(np.mean(periodic_resample(isf_phase, isf, (np.arange(720) + 0.5) / 720))),
    }


def measure_oscillator(corner, folder, point):
    ring = measure_ring(corner, folder, point)
    freq, s_iosc, slope = decks.run_current_path(corner, folder, point.band, point.vctrl, ring["iosc_v"])
    ring.update({"iosc_freq": freq, "s_iosc": s_iosc, "iosc_a_per_v": slope})
    return ring


# REPORT
def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def target_report(point, params, oscillator, pump, temp_c):
    freq = frequency_grid()
    delay = params.div_delay_s
    gain = linear.open_loop_gain(freq, point.icp, point.kvco, point.ratio, params.filt, delay)
    through = transfers(gain)
    n2 = point.ratio ** 2

    white, flicker = ring_phase(freq, oscillator["isf_phase"], oscillator["isf"], oscillator["noise_phase"],
                                oscillator["white"], oscillator["flicker"])
    hz_per_a = point.kvco / oscillator["iosc_a_per_v"]
    current = current_path_phase(freq, interpolate_log(oscillator["iosc_freq"], oscillator["s_iosc"], freq), hz_per_a)
    s_pump = interpolate_log(pump["freq"], pump["average"], freq)
    free = {"ring_white": white, "ring_flicker": flicker, "current_path": current}

    output = {name: density * through["vco"] for name, density in free.items()}
    output["pump"] = n2 * input_referred_pump(s_pump, point.icp) * through["input"]
    output["filter"] = vctrl_to_phase(freq, filter_vctrl_noise(freq, params.filt, temp_c), point.kvco) * through["vco"]
    output["reference"] = n2 * floor_rad2(REFERENCE_FLOOR_DBC) * through["input"]
    output["divider"] = n2 * floor_rad2(DIVIDER_FLOOR_DBC) * through["input"]

    # The modulator's spectrum stays on its own uniform grid, where its tones are resolved.
    q_freq, q_density = quantization_phase(point.n, point.f_code, params.fref_hz)
    q_keep = (q_freq >= BAND_HZ[0]) & (q_freq <= BAND_HZ[1])
    q_freq, q_density = q_freq[q_keep], q_density[q_keep]
    q_gain = linear.open_loop_gain(q_freq, point.icp, point.kvco, point.ratio, params.filt, delay)
    q_output = q_density * transfers(q_gain)["input"]
    closed_form = quantization_closed_form(q_freq, params.fref_hz) * transfers(q_gain)["input"]

    variance = {name: band_power(freq, density) for name, density in output.items()}
    variance["quantization"] = band_power(q_freq, q_output)
    sources_ps, total_ps, shares = combine(variance, point.output_hz)

    def at_1mhz(density):
        return float(10 * np.log10(np.interp(1e6, freq, density) / 2))

    margin, crossover = linear.phase_margin(point.icp, point.kvco, point.ratio, params.filt, delay)
    q_binned = bin_average(q_freq, q_output, freq)
    return {
        "target_hz": point.target_hz, "output_hz": point.output_hz, "n": point.n, "f_code": point.f_code,
        "ratio": point.ratio, "band": point.band, "vctrl_v": point.vctrl, "kvco_hz_per_v": point.kvco,
        "kvco_per_v": point.kvco / point.output_hz, "icp_a": point.icp, "bleed_a": point.i_bleed,
        "loop_gain_hz": point.icp * params.filt.r1 * point.kvco / point.ratio, "crossover_hz": crossover,
        "phase_margin_deg": margin,
        "sources_ps": sources_ps, "total_ps": total_ps, "shares": shares,
        "vco_l1mhz_dbc": at_1mhz(white + flicker + current),
        "ring_l1mhz_dbc": at_1mhz(white + flicker), "current_path_l1mhz_dbc": at_1mhz(current),
        "iosc_noise_1mhz_a": float(np.sqrt(np.interp(1e6, oscillator["iosc_freq"], oscillator["s_iosc"]))),
        "pump_noise_1mhz_a": float(np.sqrt(np.interp(1e6, pump["freq"], pump["average"]))),
        "hz_per_a": hz_per_a, "kick_linearity": oscillator["linearity"],
        "kick_fit_residual_ps": 1e12 * oscillator["fit_residual_s"],
        "isf_peak_rad_per_fc": oscillator["isf_peak"] * 1e-15,
        "isf_mean_rad_per_fc": oscillator["isf_mean"] * 1e-15,
        "iosc_v": oscillator["iosc_v"], "kick_run_hz": oscillator["run_hz"],
        "quantization_closed_form_ps": 1e12 * np.sqrt(band_power(q_freq, closed_form)) / (2 * np.pi * point.output_hz),
        "spectra": {"freq_hz": freq.tolist(), **{name: output[name].tolist() for name in output},
                    "quantization": q_binned.tolist(), "free_running": (white + flicker + current).tolist()},
    }


def measure_pump(corner, folder, params, points):
    freq, states = decks.run_pump_noise(corner, folder, [p.vctrl for p in points])
    result = []
    for point, (s_off, s_up, s_dn) in zip(points, states):
        duty_up, duty_dn = pump_duties(point.i_up, point.i_dn, point.i_bleed, params.pump.reset_s, params.fref_hz)
        result.append({"freq": freq, "average": pump_average(s_off, s_up, s_dn, duty_up, duty_dn),
                       "duty_up": duty_up, "duty_dn": duty_dn})
    return result


def jitter_report(corner, folder, params, targets_hz=TARGETS_HZ):
    start = cpu_seconds()
    folder = Path(folder)
    cache = {}
    points = [lock_point(corner, folder, params, target, cache) for target in targets_hz]
    with ThreadPoolExecutor(WORKERS) as pool:
        pump = pool.submit(measure_pump, corner, folder, params, points)
        oscillators = list(pool.map(lambda point: measure_oscillator(corner, folder, point), points))
        pump = pump.result()
    targets = [target_report(point, params, oscillator, pumped, corner["temp"])
               for point, oscillator, pumped in zip(points, oscillators, pump)]
    for entry, pumped in zip(targets, pump):
        entry["duty_up"], entry["duty_dn"] = pumped["duty_up"], pumped["duty_dn"]
    worst = worst_target(targets)
    report = {
        "corner": corner["name"], "band_hz": list(BAND_HZ),
        "reference_floor_dbc": REFERENCE_FLOOR_DBC, "divider_floor_dbc": DIVIDER_FLOOR_DBC,
        "targets": targets, "jitter_ps": worst["total_ps"], "worst_target_hz": worst["target_hz"],
        "cpu_s": cpu_seconds() - start,
    }
    (folder / f"noise_{corner['name']}.json").write_text(json.dumps(report, indent=1))
    return report


# PRINTED FIGURES
ESTIMATE_NOTE = ("jitter figures are estimates from .noise densities and simulated sensitivities, not from a "
                 f"transient; reference and divider edges are an assumed {REFERENCE_FLOOR_DBC:.0f} dBc/Hz floor each")


def target_tag(target_hz):
    return f"{target_hz / 1e9:.2f}".replace(".", "p")


def report_lines(report):
    lines = [f"jitter_ps = {report['jitter_ps']:.3f}"]
    for target in report["targets"]:
        tag = target_tag(target["target_hz"])
        lines.append(f"jitter_ps_{tag} = {target['total_ps']:.3f}")
        lines += [f"jitter_{name}_ps_{tag} = {target['sources_ps'][name]:.3f}" for name in SOURCES]
        lines += [
            f"jitter_band_{tag} = {target['band']}",
            f"jitter_vctrl_v_{tag} = {target['vctrl_v']:.4f}",
            f"jitter_kvco_per_v_{tag} = {target['kvco_per_v']:.4f}",
            f"jitter_icp_ua_{tag} = {1e6 * target['icp_a']:.2f}",
            f"jitter_crossover_mhz_{tag} = {target['crossover_hz'] / 1e6:.3f}",
            f"vco_l1mhz_dbc_{tag} = {target['vco_l1mhz_dbc']:.2f}",
            f"iosc_noise_pa_{tag} = {1e12 * target['iosc_noise_1mhz_a']:.1f}",
            f"pump_noise_pa_{tag} = {1e12 * target['pump_noise_1mhz_a']:.2f}",
            f"kick_linearity_{tag} = {target['kick_linearity']:.3f}",
            f"quantization_closed_form_ps_{tag} = {target['quantization_closed_form_ps']:.3f}",
        ]
    lines.append(f"jitter_cpu_s = {report['cpu_s']:.1f}")
    return lines

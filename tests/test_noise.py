import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import blocks, linear, noise  # noqa: E402
from model import noise_decks as decks  # noqa: E402

KT_125C = noise.BOLTZMANN * (125 + 273.15)


def filt(r1=14e3, c1=58e-12, c2=2e-12, r3=20e3, c3=0.4e-12):
    return SimpleNamespace(r1=r1, c1=c1, c2=c2, r3=r3, c3=c3)


def wide_grid():
    return np.geomspace(1.0, 1e14, 20000)


def integrate(freq, density):
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(freq)))


# IDEAL INTEGRATOR
def random_walk(density, rate, count, seed=1):
    sigma = np.sqrt(density * rate / 2)
    current = np.random.default_rng(seed).normal(0, sigma, count)
    return np.cumsum(current) / rate


def test_white_current_into_integrator_matches_ring_relation():
    rate, density, isf = 1e9, 1e-22, 3e12
    phase = isf * random_walk(density, rate, 1 << 20)
    freq, measured = noise.one_sided_psd(phase, rate, 1 << 14)
    band = (freq > 2e5) & (freq < 2e7)
    white, flicker = noise.ring_phase(freq[band], [0.1, 0.6], [isf, isf], [0.2, 0.7], [density] * 2, [0, 0], nodes=1)
    assert np.all(flicker == 0)
    assert np.mean(measured[band] / white) == pytest.approx(1, rel=0.03)


def test_white_current_into_integrator_matches_current_path_relation():
    rate, density, hz_per_a = 1e9, 4e-24, 5e12
    phase = 2 * np.pi * hz_per_a * random_walk(density, rate, 1 << 20, seed=7)
    freq, measured = noise.one_sided_psd(phase, rate, 1 << 14)
    band = (freq > 2e5) & (freq < 2e7)
    expected = noise.current_path_phase(freq[band], density, hz_per_a)
    assert np.mean(measured[band] / expected) == pytest.approx(1, rel=0.03)


def test_psd_of_white_samples():
    rate, density = 100e6, 3e-9
    samples = np.random.default_rng(3).normal(0, np.sqrt(density * rate / 2), 1 << 18)
    freq, measured = noise.one_sided_psd(samples, rate, 1 << 12)
    assert np.mean(measured[1:-1]) == pytest.approx(density, rel=0.02)


def test_isf_flicker_cancels_for_symmetric_sensitivity():
    phases = np.arange(8) / 8
    isf = np.sin(2 * np.pi * phases)
    freq = np.array([1e5, 1e6])
    white, flicker = noise.ring_phase(freq, phases, isf, phases, np.full(8, 1e-22), np.full(8, 1e-16))
    assert np.all(flicker < 1e-6 * white)
    _, flicker = noise.ring_phase(freq, phases, np.full(8, 2.0), phases, np.full(8, 1e-22), np.full(8, 1e-16), nodes=1)
    assert flicker == pytest.approx(4.0 * 1e-16 / (freq * (2 * np.pi * freq) ** 2), rel=1e-9)


def test_split_flicker():
    freq = np.geomspace(1e4, 1e10, 7)
    white, flicker = noise.split_flicker(freq, 2e-23 + 5e-17 / freq)
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert flicker == pytest.approx(5e-17, rel=1e-6)


# FILTER RESISTORS
def test_r3_noise_through_c3_is_kt_over_c():
    values = filt(c2=1.0, c3=0.5e-12)
    freq = wide_grid()
    total = integrate(freq, noise.filter_vctrl_noise(freq, values, 125))
    assert total == pytest.approx(KT_125C / 0.5e-12, rel=0.01)


def test_r1_noise_across_c2():
    c1, c2 = 50e-12, 2e-12
    values = filt(c1=c1, c2=c2, r3=1e-3, c3=1e-30)
    freq = wide_grid()
    _, from_r1, _ = noise.filter_transfers(freq, values)
    total = integrate(freq, 4 * KT_125C * values.r1 * np.abs(from_r1) ** 2)
    assert total == pytest.approx(KT_125C * c1 / (c2 * (c1 + c2)), rel=0.01)


def test_filter_impedance_at_low_frequency():
    values = filt()
    impedance, _, _ = noise.filter_transfers(np.array([1.0]), values)
    expected = 1 / (2j * np.pi * (values.c1 + values.c2 + values.c3))
    assert impedance[0] == pytest.approx(expected, rel=1e-3)


def test_filter_impedance_agrees_with_the_loop_model():
    values = filt()
    freq = np.geomspace(1e3, 1e9, 50)
    impedance, _, _ = noise.filter_transfers(freq, values)
    assert impedance == pytest.approx(linear.filter_impedance(freq, values), rel=1e-9)


# PUMP
def test_pump_duties_with_bleed():
    duty_up, duty_dn = noise.pump_duties(50e-6, 50e-6, 10e-6, 1e-9, 100e6)
    assert (duty_up, duty_dn) == pytest.approx((0.3, 0.1))
    duty_up, _ = noise.pump_duties(50e-6, 45e-6, 10e-6, 1e-9, 100e6)
    assert duty_up == pytest.approx((1e-9 + (10e-6 * 10e-9 - 5e-6 * 1e-9) / 50e-6) / 10e-9)
    with pytest.raises(noise.NoiseError):
        noise.pump_duties(50e-6, 50e-6, -1e-6, 1e-9, 100e6)


def test_pump_average_weights_each_state():
    assert noise.pump_average(1.0, 5.0, 3.0, 0.3, 0.1) == pytest.approx(1.0 + 0.3 * 4.0 + 0.1 * 2.0)


def test_pump_referred_to_input():
    assert noise.input_referred_pump(1e-22, 50e-6) == pytest.approx(1e-22 * (2 * np.pi / 50e-6) ** 2)


# MODULATOR QUANTIZATION
def test_quantization_closed_form_hand_values():
    fref = 100e6
    value = noise.quantization_closed_form(np.array([fref / 6, fref / 2]), fref)
    assert value[0] == pytest.approx(4 * np.pi ** 2 / 6e8, rel=1e-12)
    assert value[1] == pytest.approx(4 * value[0], rel=1e-12)


def test_quantization_sequence_agrees_with_closed_form():
    fref = 100e6
    freq, density = noise.quantization_phase(10, 19661, fref)
    band = (freq > 1e6) & (freq < 50e6)
    sequence = integrate(freq[band], density[band])
    closed = integrate(freq[band], noise.quantization_closed_form(freq[band], fref))
    assert sequence == pytest.approx(closed, rel=0.15)


def test_quantization_error_is_bounded():
    error = noise.quantization_error(8, 6554, cycles=4096)
    assert np.max(np.abs(error - error.mean())) < 2


# KICKS
def synthetic_crossings(kick_times, shifts, period, stop, drift=2e-4):
    """Edges of a ring whose period drifts slowly, with a step at every kick."""
    times, rising, t, k = [], [], 0.3 * period, 0
    while t < stop:
        times.append(t)
        rising.append(k % 2 == 0)
        local = period * (1 - drift * np.exp(-t / 50e-9))
        t += local / 2 + (0.02 * period if k % 2 == 0 else -0.02 * period)
        k += 1
    times = np.array(times)
    for kick, shift in zip(kick_times, shifts):
        times[times > kick] -= shift / (2 * np.pi) * period
    return times, np.array(rising)


def test_kick_shifts_recover_steps_and_phases():
    period = 1.2e-9
    plan = decks.kick_plan(1 / period, 12, 3, 2e-15, 4)
    true_phase = np.arange(len(plan.times)) % 5 / 5 + 0.05
    times = plan.times.copy()
    shifts = 0.02 * np.cos(2 * np.pi * true_phase) + 0.005
    edges, rising = synthetic_crossings(times, shifts, period, plan.stop_s)
    found, phases, fitted, residual = noise.kick_shifts(edges, rising, times, period, plan.start_s, plan.width_s)
    assert found == pytest.approx(shifts, abs=2e-4)
    assert fitted == pytest.approx(period, rel=1e-3)
    assert residual < 1e-13
    assert np.all((phases >= 0) & (phases < 1))


def test_kick_shifts_reject_broken_edges():
    period = 1e-9
    plan = decks.kick_plan(1 / period, 4, 2, 2e-15, 4)
    edges, rising = synthetic_crossings(plan.times, np.zeros(len(plan.times)), period, plan.stop_s)
    rising[10] = not rising[10]
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(edges, rising, plan.times, period, plan.start_s, plan.width_s)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(edges[:20], np.arange(20) % 2 == 0, plan.times, period, plan.start_s, plan.width_s)


def test_kick_linearity_on_synthetic_shifts():
    rng = np.random.default_rng(5)
    single = 0.01 * np.sin(np.linspace(0, 6, 8)) + 0.002
    doubled = 2 * single + rng.normal(0, 1e-5, 8)
    ratio = noise.kick_linearity(single, doubled)
    assert ratio == pytest.approx(2, rel=0.01)
    noise.check_linearity(ratio)

    saturated = noise.kick_linearity(single, 1.5 * single)
    with pytest.raises(noise.NoiseError):
        noise.check_linearity(saturated)
    with pytest.raises(noise.NoiseError):
        noise.check_linearity(noise.kick_linearity(single, -2 * single))
    with pytest.raises(noise.NoiseError):
        noise.kick_linearity(np.zeros(8), np.zeros(8))
    with pytest.raises(noise.NoiseError):
        noise.kick_linearity(single[:2], doubled[:2])


def test_isf_samples_merge_doubled_kicks():
    charges = np.array([1, 2, 1, 1, 2, 1]) * 1e-15
    phases = np.array([0.0, 0.001, 0.3, 0.5, 0.502, 0.8])
    isf = np.array([4e12, 4e12, -1e12, 2e12, 2e12, 3e12])
    found_phase, found, single, doubled = noise.isf_samples(isf * charges, phases, charges)
    assert found == pytest.approx([4e12, -1e12, 2e12, 3e12])
    assert found_phase == pytest.approx([0.0, 0.3, 0.5, 0.8])
    assert doubled == pytest.approx(2 * single)


# COMBINATION
def test_shares_add_up_to_total():
    variance = {name: (k + 1) * 1e-24 for k, name in enumerate(noise.SOURCES)}
    sources_ps, total_ps, shares = noise.combine(variance, 1e9)
    assert sum(shares.values()) == pytest.approx(1, rel=1e-12)
    assert total_ps ** 2 == pytest.approx(sum(v ** 2 for v in sources_ps.values()), rel=1e-12)
    assert sources_ps["ring_white"] == pytest.approx(1e12 * 1e-12 / (2 * np.pi * 1e9))


def test_worst_target_in_both_orders():
    low, high = {"total_ps": 12.0, "target_hz": 1.19e9}, {"total_ps": 30.0, "target_hz": 0.81e9}
    assert noise.worst_target([low, high]) is high
    assert noise.worst_target([high, low]) is high


def test_band_power_refuses_a_short_spectrum():
    with pytest.raises(noise.NoiseError):
        noise.band_power(np.array([1e3, 5e3]), np.array([1.0, 1.0]))
    with pytest.raises(noise.NoiseError):
        noise.band_power(noise.frequency_grid(), np.full(noise.GRID_POINTS, np.nan))


# BAND SEARCH
def test_band_search_picks_the_nearer_band():
    volts = np.array([0.5, 0.85, 1.2])
    bands = {b: 0.6e9 * 1.04 ** b * np.array([0.93, 1.0, 1.07]) for b in range(32)}
    params = SimpleNamespace(volts=volts, tuning_hz=bands, pump=SimpleNamespace(preset_v=0.85))
    for target in (0.8e9, 1.0e9, 1.2e9):
        band = noise.search_band(None, None, params, target, {})
        nearest = min(range(32), key=lambda b: abs(bands[b][1] - target))
        assert band == nearest


def test_lock_point_reads_the_tables_at_the_lock_voltage():
    volts = np.array([0.5, 0.85, 1.2])
    bands = {b: 0.6e9 * 1.04 ** b * np.array([0.93, 1.0, 1.07]) for b in range(32)}
    pump = SimpleNamespace(preset_v=0.85, volts=volts, i_up_a=np.array([40e-6, 50e-6, 60e-6]),
                           i_dn_a=np.array([44e-6, 48e-6, 52e-6]), i_bleed_a=np.full(3, 10e-6))
    params = SimpleNamespace(fref_hz=100e6, volts=volts, tuning_hz=bands, pump=pump)
    asked = []

    def read_slope(band, vctrl):
        asked.append((band, vctrl))
        return 3.21e8

    point = noise.lock_point(None, None, params, 0.81e9, {}, read_slope)
    assert (point.n, point.f_code) == (8, 6554)
    assert point.output_hz == pytest.approx(0.81e9, rel=1e-5)
    hz = bands[point.band]
    assert np.interp(point.vctrl, volts, hz) == pytest.approx(point.output_hz, rel=1e-9)
    assert asked == [(point.band, point.vctrl)]
    assert point.kvco == 3.21e8
    assert point.icp == pytest.approx(0.5 * (np.interp(point.vctrl, volts, pump.i_up_a)
                                             + np.interp(point.vctrl, volts, pump.i_dn_a)))


@pytest.mark.parametrize("slope", [float("nan"), -1e8, 0.0])
def test_lock_point_refuses_a_garbled_local_slope(slope):
    volts = np.array([0.5, 0.85, 1.2])
    bands = {b: 0.6e9 * 1.04 ** b * np.array([0.93, 1.0, 1.07]) for b in range(32)}
    pump = SimpleNamespace(preset_v=0.85, volts=volts, i_up_a=np.full(3, 50e-6), i_dn_a=np.full(3, 50e-6),
                           i_bleed_a=np.full(3, 10e-6))
    params = SimpleNamespace(fref_hz=100e6, volts=volts, tuning_hz=bands, pump=pump)
    with pytest.raises(noise.NoiseError):
        noise.lock_point(None, None, params, 0.81e9, {}, lambda band, vctrl: slope)


# NGSPICE OUTPUT
def test_read_table_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(blocks.BenchError):
        decks.read_table(tmp_path / "absent.txt", ["time", "v(p1)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(p1)\n 1e-12 0.5\n 2e-12 abc\n")
    with pytest.raises(blocks.BenchError):
        decks.read_table(garbled, ["time", "v(p1)"])
    wrong = tmp_path / "wrong.txt"
    wrong.write_text(" time v(n1)\n 1e-12 0.5\n 2e-12 0.6\n")
    with pytest.raises(blocks.BenchError):
        decks.read_table(wrong, ["time", "v(p1)"])
    short = tmp_path / "short.txt"
    short.write_text(" time v(p1)\n 1e-12 0.5\n 2e-12\n")
    with pytest.raises(blocks.BenchError):
        decks.read_table(short, ["time", "v(p1)"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(blocks.BenchError):
        decks.read_table(empty, ["time", "v(p1)"])


def test_read_spectrum(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency       onoise_spectrum\n 1.0e+04  2.0e-12 \n 1.0e+05  1.0e-12 \n")
    freq, density = decks.read_spectrum(good)
    assert density == pytest.approx([4e-24, 1e-24])
    with pytest.raises(blocks.BenchError):
        decks.read_spectrum(good, expected=np.array([1e3, 1e4]))
    bad = tmp_path / "bad.txt"
    bad.write_text(" frequency       onoise_spectrum\n 1.0e+04  nan \n 1.0e+05  1.0e-12 \n")
    with pytest.raises(blocks.BenchError):
        decks.read_spectrum(bad)


def test_ring_instance_is_detached_once():
    lines = "xv2i vdd 0 en vctrl ib_vco iosc vco_v2i\nxring vdd 0 iosc p1 n1 p2 n2 p3 n3 vco_ring"
    assert "xring vdd 0 iosc_ring p1" in decks.detach_ring(lines)
    with pytest.raises(blocks.BenchError):
        decks.detach_ring("xv2i vdd 0 en vctrl ib_vco iosc vco_v2i")


def resistor_deck(with_ac=True):
    source = decks.NOISE_INPUT if with_ac else "vnoisein nin 0 dc 0\nrnoisein nin 0 1"
    return f"""resistor noise into a held node
.temp 27
vsupply vdd 0 dc 1.8
r1 vdd out 10k
vhold out 0 dc 0.5
hsense sense 0 vhold 1
{source}
.control
{decks.CONTROL_HEAD}
noise v(sense) vnoisein dec 1 1e4 1e6
{decks.noise_lines(1, 'resistor.txt')}
quit
.endc
.end
"""


def test_held_node_reads_the_resistor_current_noise(tmp_path):
    decks.run(tmp_path, "resistor", resistor_deck())
    _, density = decks.read_spectrum(tmp_path / "resistor.txt")
    assert density == pytest.approx(4 * noise.BOLTZMANN * 300.15 / 10e3, rel=1e-4)


def test_aborted_noise_analysis_fails(tmp_path):
    with pytest.raises(blocks.BenchError):
        decks.run(tmp_path, "resistor", resistor_deck(with_ac=False))


def test_instances_follow_the_cells_port_lists():
    line = decks.instance("xpump", "cp", decks.PUMP_PORTS).split()
    assert line[0] == "xpump" and line[-1] == "cp"
    assert line[1:-1] == [decks.PUMP_PORTS[port] for port in blocks.subckt_ports("cp")]
    with pytest.raises(blocks.BenchError):
        decks.instance("xpump", "cp", {"vdd": "vdd"})

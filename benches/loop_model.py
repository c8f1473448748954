#!/usr/bin/env python3
import argparse
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, linear, search  # noqa: E402
from model.blocks import BenchError, LoopParams  # noqa: E402

# LOCK SETTINGS
# 0.8, 1.0 and 1.2 GHz, and N = 8 with F near 0.1, where the ratio crosses
# between 7 and 8
LOCK_SETTINGS = (("n8", 8, 0), ("n10", 10, 0), ("n12", 12, 0), ("n8_frac", 8, 6554))
LOCK_RUNNER = ROOT / "benches" / "logic_loop.py"
LOCK_MINUTES = 20
JITTER_CORNERS = ("ss",)
CENTRE_HZ = 1.0e9


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# CHARACTERISATION
def characterise(corner, folder):
    volts, table, calibration, (div_delay, div_phase, spread) = blocks.characterised_tuning(corner, folder)
    tuning_cpu = cpu_seconds()
    with ThreadPoolExecutor(blocks.WORKERS) as pool:
        pump = pool.submit(blocks.pump_currents, corner, folder)
        filt = blocks.filter_values(corner, folder)
        pump = pump.result()
    notes = {"tuning_correction_pct": calibration["correction_pct"],
             "tuning_calibration_points": calibration["points"],
             "tuning_settled_hz": calibration["settled_hz"],
             "div_delay_spread_s": spread,
             "tuning_cpu_s": tuning_cpu}
    params = LoopParams(corner["name"], blocks.REF_HZ, volts, table, pump, filt, div_delay, div_phase, notes)
    params.check()
    return params


# LINEAR FIGURES
def centre_key(params):
    """The band whose preset frequency lies nearest 1 GHz, at the preset level."""
    preset = params.pump.preset_v
    band = min(params.tuning_hz, key=lambda b: abs(np.interp(preset, params.volts, params.tuning_hz[b]) - CENTRE_HZ))
    return band, float(preset)


def centre_point(params, kvco):
    band, preset = centre_key(params)
    icp = float(np.interp(preset, params.pump.volts, params.pump.i_up_a))
    ratio = float(np.interp(preset, params.volts, params.tuning_hz[band])) / params.fref_hz
    pm, fc = linear.phase_margin(icp, kvco, ratio, params.filt, params.div_delay_s)
    return {"band": band, "pm_deg": pm, "fc_hz": fc, "kvco_hz_per_v": kvco, "icp_a": icp, "ratio": ratio}


# The centre point is read with the first judged points, so its band runs only once.
def linear_lines(params, corner, folder):
    centre = centre_key(params)
    reads, slopes = [], {}

    def read_slopes(keys):
        wanted = sorted(set(keys) | ({centre} - slopes.keys()))
        found, record = blocks.local_slopes(corner, folder, params, wanted, span=linear.LOCAL_SPAN_V)
        reads.extend(record)
        slopes.update(found)
        return slopes

    points = linear.operating_points(params, step=linear.JUDGED_STEP_V)
    worst, judged, summary = linear.local_margin(points, params.filt, read_slopes, params.div_delay_s,
                                                 tuning_hz=params.tuning_hz, volts=params.volts)
    params.notes["local_kvco"] = reads
    middle = centre_point(params, slopes[centre])
    spread = linear.gain_figures(params)
    return [
        f"phase_margin_deg = {worst['pm_deg']:.2f}",
        f"phase_margin_band = {worst['band']}",
        f"phase_margin_vctrl_v = {worst['vctrl']:.3f}",
        f"phase_margin_ratio = {worst['ratio']:.2f}",
        f"phase_margin_kvco_mhz_per_v = {worst['kvco_hz_per_v'] / 1e6:.2f}",
        f"phase_margin_segment_kvco_mhz_per_v = {worst['segment_kvco_hz_per_v'] / 1e6:.2f}",
        f"phase_margin_segment_deg = {summary['segment_worst_deg']:.2f}",
        f"phase_margin_points = {summary['points']}",
        f"phase_margin_local_reads = {summary['read']}",
        f"phase_margin_local_estimates = {summary['estimated']}",
        f"phase_margin_local_move_deg = {summary['largest_move_deg']:.2f}",
        f"phase_margin_estimate_error_deg = {summary['largest_estimate_error_deg']:.3f}",
        f"crossover_mhz = {worst['fc_hz'] / 1e6:.3f}",
        f"phase_margin_centre_deg = {middle['pm_deg']:.2f}",
        f"crossover_centre_mhz = {middle['fc_hz'] / 1e6:.3f}",
        f"centre_band = {middle['band']}",
        f"kvco_per_v_low_min = {spread['kvco_per_v_low_min']:.4f}",
        f"kvco_per_v_low_max = {spread['kvco_per_v_low_max']:.4f}",
        f"kvco_per_v_high_min = {spread['kvco_per_v_high_min']:.4f}",
        f"kvco_per_v_high_max = {spread['kvco_per_v_high_max']:.4f}",
        f"gain_spread = {spread['gain_spread']:.3f}",
    ]


def block_lines(params):
    pump, filt = params.pump, params.filt
    lines = []
    for v, up, dn, bleed in zip(pump.volts, pump.i_up_a, pump.i_dn_a, pump.i_bleed_a):
        tag = f"{v:.2f}".replace(".", "p")
        lines += [f"pump_up_ua_{tag} = {up * 1e6:.3f}", f"pump_dn_ua_{tag} = {dn * 1e6:.3f}",
                  f"pump_bleed_ua_{tag} = {bleed * 1e6:.3f}"]
    lines += [
        f"pump_reset_ns = {pump.reset_s * 1e9:.4f}",
        f"preset_v = {pump.preset_v:.4f}",
        f"filter_r1_kohm = {filt.r1 / 1e3:.3f}",
        f"filter_c1_pf = {filt.c1 * 1e12:.3f}",
        f"filter_c2_pf = {filt.c2 * 1e12:.4f}",
        f"filter_r3_kohm = {filt.r3 / 1e3:.3f}",
        f"filter_c3_pf = {filt.c3 * 1e12:.4f}",
        f"filter_preset_kohm = {filt.r_preset / 1e3:.3f}",
        f"filter_fit_error_pct = {filt.fit_error_pct:.3f}",
        f"filter_fit_error_deg = {filt.fit_error_deg:.3f}",
        f"div_delay_ns = {params.div_delay_s * 1e9:.4f}",
        f"div_delay_phase = {params.div_phase:.1f}",
        f"band0_low_ghz = {params.tuning_hz[0][0] / 1e9:.4f}",
        f"band31_high_ghz = {params.tuning_hz[31][-1] / 1e9:.4f}",
    ]
    for k, value in enumerate(params.notes["tuning_correction_pct"]):
        lines.append(f"tuning_correction_pct_{k} = {value:.4f}")
    lines.append(f"tuning_cpu_s = {params.notes['tuning_cpu_s']:.1f}")
    return lines


# BAND SEARCH
# The search is replayed for every target on this corner's own table, each
# band counted at the preset level that the pump run measured.
def band_search_lines(params, folder):
    results = search.sweep(params.volts, params.tuning_hz, params.pump.preset_v, params.fref_hz)
    (folder / "band_search.txt").write_text(search.sweep_table(results))
    return search.sweep_lines(results)


# LOCK TIME
# Each setting is a cocotb run of pll_ctrl closed around the loop model, from
# power-up. A runner that is missing or fails prints no figure, so the row
# fails rather than reading a number made here.
def lock_time(params_path, folder):
    if not LOCK_RUNNER.is_file():
        raise BenchError(f"{LOCK_RUNNER.relative_to(ROOT)} is missing, so no lock time is measured")
    times = {}

    def one(setting):
        case, n, f = setting
        command = [sys.executable, str(LOCK_RUNNER), "--params", str(params_path), "--n", str(n), "--f", f"0x{f:04x}",
                   "--case", case, "--folder", str(folder / "lock")]
        try:
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=LOCK_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"lock time {case}: runner ran over {LOCK_MINUTES} minutes") from None
        (folder / f"lock_{case}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"lock time {case}: runner failed ({done.returncode}): {done.stderr.strip()[-300:]}")
        found = blocks.figures(done.stdout, ["lock_time_us", "locked"])
        if found["locked"] != 1:
            raise BenchError(f"lock time {case}: not locked")
        return case, found["lock_time_us"]

    with ThreadPoolExecutor(2) as pool:
        for case, value in pool.map(one, LOCK_SETTINGS):
            times[case] = value
    return times


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--skip-lock", action="store_true", help="leave lock_time_us out")
    parser.add_argument("--jitter", choices=("corner", "always", "never"), default="corner")
    args = parser.parse_args(argv)

    try:
        corner = blocks.corner_from_environment()
        folder = corner["folder"]
        params = characterise(corner, folder)
        lines = linear_lines(params, corner, folder) + block_lines(params)
        params_path = folder / "params.json"
        params.to_json(params_path)
        LoopParams.from_json(params_path)
        for line in lines:
            print(line)
        print(f"characterisation_cpu_s = {cpu_seconds():.1f}")
    except (BenchError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    sys.stdout.flush()

    status = 0
    try:
        for line in band_search_lines(params, folder):
            print(line)
    except BenchError as error:
        print(f"model: band search sweep: {error}", file=sys.stderr)
        status = 1
    sys.stdout.flush()

    if not args.skip_lock:
        try:
            times = lock_time(params_path, folder)
            for case, value in times.items():
                print(f"lock_time_us_{case} = {value:.3f}")
            print(f"lock_time_us = {max(times.values()):.3f}")
        except BenchError as error:
            print(f"model: {error}", file=sys.stderr)

    if args.jitter == "always" or (args.jitter == "corner" and corner["name"] in JITTER_CORNERS):
        try:
            from model import noise
        except ImportError as error:
            print(f"model: no jitter estimate, model.noise does not import ({error})", file=sys.stderr)
            return 1
        try:
            report = noise.jitter_report(corner, folder, params)
            for line in noise.report_lines(report):
                print(line)
        except Exception as error:
            print(f"model: jitter estimate failed: {error!r}", file=sys.stderr)
            status = 1
    print(f"model_cpu_s = {cpu_seconds():.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())

import json
import os

import cocotb
import numpy as np
from cocotb.triggers import Timer

from harness import (ADDR_CTRL, ADDR_FREQ, ADDR_LOOP, ADDR_STATUS, CaseError, RESET_NS, WINDOW_V, band_count, band_table, check,
                     expected_bands, frequency_code, load_params, locked_now, power_up,
                     preset_hz, scaled_band, wait_until)

LOCK_LIMIT_US = 40       # past the sequencer's own limit of about 23 us from power-up


def note(name, **figures):
    path = os.environ.get("LOGIC_SUMMARY")
    if path:
        with open(path, "a") as summary:
            summary.write(json.dumps({"case": name, **figures}) + "\n")


def setting(target_hz, fref_hz):
    ratio = target_hz / fref_hz
    n = int(ratio)
    return n, frequency_code(ratio - n)


async def acquire(dut, closed, apb, limit_us=LOCK_LIMIT_US):
    start = closed.now()
    found = await wait_until(dut, closed, lambda: locked_now(dut), start * 1e6 + limit_us)
    status = await apb.status()
    check(found, f"no lock within {limit_us} us, state {status['state']}, band {status['band']}, "
                 f"cal_fail {status['cal_fail']}, vctrl {closed.loop.vctrl:.3f} V")
    return closed.lock_rises[-1] - start


async def check_locked_loop(dut, closed, apb):
    """Lock held for 2 us, spine on the loop, vctrl in its window, div at the reference rate."""
    hold_start = closed.now()
    await Timer(2, "us")
    check(locked_now(dut), "lock lost within 2 us of lock")
    check(int(dut.sel_pll.value) == 1, "spine not handed to the loop in lock")
    check(int(dut.preset.value) == 0, "preset asserted in lock")
    for time, _ in closed.preset_changes:
        check(time < hold_start, "preset moved while locked")
    vctrl = closed.loop.vctrl
    check(WINDOW_V[0] <= vctrl <= WINDOW_V[1], f"vctrl {vctrl:.3f} V outside the window in lock")
    now = closed.now()
    edges = closed.div_count(now - 2e-6, now)
    references = sum(1 for t in closed.ref_times if now - 2e-6 < t <= now)
    check(abs(edges - references) <= 1, f"{edges} div edges against {references} reference edges in lock")
    status = await apb.status()
    check(status["cal_fail"] == 0, "cal_fail set in lock")
    check(status["state"] == "LOCKED", f"state {status['state']} in lock")
    return status, vctrl


async def locked_at(dut, target_hz, div_offset=None):
    """Power-up at target_hz with the typical parameters, held in lock for 2 us."""
    params = load_params()
    n, code = setting(target_hz, params.fref_hz)
    closed, apb = await power_up(dut, params, n, code, div_offset=div_offset)
    await acquire(dut, closed, apb)
    await check_locked_loop(dut, closed, apb)
    return params, closed, apb


async def cold_start(dut, name, target_hz):
    params = load_params()
    n, code = setting(target_hz, params.fref_hz)
    closed, apb = await power_up(dut, params, n, code)
    await acquire(dut, closed, apb)
    lock_us = closed.lock_rises[0] * 1e6
    check(closed.sel_high == closed.lock_rises[:1], "spine handed over apart from the lock")
    status, vctrl = await check_locked_loop(dut, closed, apb)
    bands = expected_bands(params, target_hz)
    check(status["band"] in bands, f"band {status['band']}, expected one of {bands}")
    closed.stop()
    note(name, lock_us=round(lock_us, 3), band=status["band"], vctrl=round(vctrl, 3))
    return closed, apb


@cocotb.test()
async def cold_start_0p8(dut):
    await cold_start(dut, "cold_start_0p8", 0.8e9)


@cocotb.test()
async def cold_start_1p0(dut):
    await cold_start(dut, "cold_start_1p0", 1.0e9)


@cocotb.test()
async def cold_start_1p2(dut):
    await cold_start(dut, "cold_start_1p2", 1.2e9)


@cocotb.test()
async def beyond_top_band(dut):
    # The highest setting, 1.2 GHz, is made unreachable by lowering every band
    # until band 31 runs 10% below it at the preset (count 232.7, beyond the
    # reach of 16).
    params = load_params()
    top = band_count(params) - 1
    target_hz = 1.2e9
    factor = target_hz / 1.10 / preset_hz(params, top)
    lowered = params
    for band in range(band_count(params)):
        lowered = scaled_band(lowered, band, factor)
    n, code = setting(target_hz, params.fref_hz)
    closed, apb = await power_up(dut, lowered, n, code)
    failed = await wait_until(dut, closed, lambda: int(dut.state.value) == 8, 35)
    status = await apb.status()
    fail_us = closed.now() * 1e6
    check(failed, f"no calibration failure within 35 us, state {status['state']}")
    check(status["cal_fail"] == 1, "cal_fail not set")
    check(status["band"] == top, f"search ended on band {status['band']}, not the top band")
    check(fail_us < REACH_TEST_US, f"cal_fail at {fail_us:.2f} us, not from the reach test")
    check(all(level == 1 for _, level in closed.preset_changes), "preset released before the failure")
    await Timer(3, "us")
    check(not closed.sel_high, "spine handed to the loop")
    check(int(dut.locked.value) == 0, "locked set")
    check(int(dut.preset.value) == 1, "preset released after the failure")
    status = await apb.status()
    check(status["state"] == "FAIL" and status["cal_fail"] == 1, f"state {status['state']} after the failure")
    closed.stop()
    note("beyond_top_band", band=status["band"], fail_us=round(fail_us, 3), scale=round(factor, 4))


@cocotb.test()
async def acquisition_timeout(dut):
    # div is kept from the logic from the release of preset, so lock never comes
    params = load_params()
    n, code = setting(1.0e9, params.fref_hz)
    closed, apb = await power_up(dut, params, n, code)
    released = await wait_until(dut, closed, lambda: int(dut.preset.value) == 0, 20)
    check(released, "preset not released within 20 us")
    closed.hide_div = 10 ** 9
    release_s = closed.now()
    failed = await wait_until(dut, closed, lambda: int(dut.state.value) == 8, release_s * 1e6 + 14, step_ns=10)
    status = await apb.status()
    check(failed, f"no calibration failure within 14 us of the release, state {status['state']}")
    fail_us = (closed.now() - release_s) * 1e6
    check(11.9 < fail_us < 12.2, f"cal_fail {fail_us:.2f} us after preset was released")
    check(status["cal_fail"] == 1, "cal_fail not set")
    check(int(dut.preset.value) == 1 and not closed.sel_high, "loop not held on the reference")
    closed.stop()
    note("acquisition_timeout", fail_us=round(fail_us, 3))


@cocotb.test()
async def between_bands(dut):
    params = load_params()
    lower = max(band for band in range(len(params.tuning_hz) - 1) if preset_hz(params, band) <= 1.0e9)
    low_hz, high_hz = preset_hz(params, lower), preset_hz(params, lower + 1)
    target_hz = low_hz + 0.7 * (high_hz - low_hz)
    n, code = setting(target_hz, params.fref_hz)
    closed, apb = await power_up(dut, params, n, code)
    await acquire(dut, closed, apb)
    status, vctrl = await check_locked_loop(dut, closed, apb)
    check(status["band"] == lower + 1, f"band {status['band']}, expected {lower + 1} above the target")
    closed.stop()
    note("between_bands", band=status["band"], target_ghz=round(target_hz / 1e9, 4), vctrl=round(vctrl, 3))


@cocotb.test()
async def bottom_band_high(dut):
    # The whole table is raised so that band 0 runs at 0.83125 GHz at the
    # preset, as at a fast corner. Its 256-cycle count at 0.8 GHz is 266.
    params = load_params()
    factor = 0.83125e9 / preset_hz(params, 0)
    raised = params
    for band in range(len(params.tuning_hz)):
        raised = scaled_band(raised, band, factor)
    target_hz = 0.8e9
    n, code = setting(target_hz, params.fref_hz)
    closed, apb = await power_up(dut, raised, n, code)
    await acquire(dut, closed, apb)
    status, vctrl = await check_locked_loop(dut, closed, apb)
    check(status["band"] == 0, f"band {status['band']}, expected 0")
    closed.stop()
    note("bottom_band_high", band=status["band"], vctrl=round(vctrl, 3), scale=round(factor, 4))


@cocotb.test()
async def top_band_low(dut):
    # The whole table is lowered so that band 31 runs at 1.18 GHz at the
    # preset, as at a slow corner. Its count at 1.2 GHz is 251.7, inside the reach.
    params = load_params()
    top = band_count(params) - 1
    factor = 1.18e9 / preset_hz(params, top)
    lowered = params
    for band in range(band_count(params)):
        lowered = scaled_band(lowered, band, factor)
    target_hz = 1.2e9
    n, code = setting(target_hz, params.fref_hz)
    closed, apb = await power_up(dut, lowered, n, code)
    await acquire(dut, closed, apb)
    status, vctrl = await check_locked_loop(dut, closed, apb)
    check(status["band"] == top, f"band {status['band']}, expected {top}")
    closed.stop()
    note("top_band_low", band=status["band"], vctrl=round(vctrl, 3), scale=round(factor, 4))


async def slip_case(dut, name, auto_return):
    params = load_params()
    target_hz = 1.0e9
    n, code = setting(target_hz, params.fref_hz)
    ctrl = 0b0001 | (0b0010 if auto_return else 0)
    closed, apb = await power_up(dut, params, n, code, ctrl=ctrl)
    await acquire(dut, closed, apb)
    await check_locked_loop(dut, closed, apb)

    closed.hide_div = 1
    slip_time = closed.now()
    handed = await wait_until(dut, closed, lambda: int(dut.sel_pll.value) == 0, slip_time * 1e6 + 0.2, step_ns=1)
    check(handed, "spine still on the loop 200 ns after a slip")
    handover_ns = (closed.now() - slip_time) * 1e9
    check(handover_ns < 60, f"hand-over {handover_ns:.0f} ns after the slip")
    check(int(dut.preset.value) == 1, "preset not asserted at the hand-over")
    rises = [t for t, level in closed.preset_changes if level == 1 and t >= slip_time]
    check(rises and rises[0] <= closed.now(), "preset not asserted by the hand-over")
    check(int(dut.irq.value) == 1, "irq low after the loss of lock")
    check(int(dut.locked.value) == 0, "locked still set after the loss of lock")
    status = await apb.status()
    check(status["lost"] == 1, "lost not set")

    if auto_return:
        relock_us = (await acquire(dut, closed, apb)) * 1e6
        status, _ = await check_locked_loop(dut, closed, apb)
        check(status["lost"] == 1, "lost not sticky")
        await apb.write(ADDR_STATUS, 0b10)
        await Timer(50, "ns")
        check(int(dut.irq.value) == 0, "irq still high after lost was cleared")
    else:
        await Timer(5, "us")
        status = await apb.status()
        check(status["state"] == "LOST", f"state {status['state']} without auto_return")
        check(int(dut.preset.value) == 1 and int(dut.sel_pll.value) == 0, "loop not held on the reference")
        await apb.write(ADDR_CTRL, ctrl | 0b1000)
        relock_us = (await acquire(dut, closed, apb)) * 1e6
        await check_locked_loop(dut, closed, apb)
    closed.stop()
    note(name, handover_ns=round(handover_ns, 1), relock_us=round(relock_us, 3))


@cocotb.test()
async def slip_auto_return(dut):
    await slip_case(dut, "slip_auto_return", auto_return=True)


@cocotb.test()
async def slip_held(dut):
    await slip_case(dut, "slip_held", auto_return=False)


@cocotb.test()
async def frequency_write_in_lock(dut):
    params = load_params()
    n, code = setting(1.0e9, params.fref_hz)
    closed, apb = await power_up(dut, params, n, code)
    await acquire(dut, closed, apb)
    await check_locked_loop(dut, closed, apb)

    target_hz = 1.1e9
    n, code = setting(target_hz, params.fref_hz)
    await apb.set_frequency(n, code)
    written = closed.now()
    await Timer(60, "ns")
    check(int(dut.sel_pll.value) == 0, "spine on the loop after a FREQ write")
    check(int(dut.preset.value) == 1, "preset released after a FREQ write")
    check(int(dut.irq.value) == 0, "a FREQ write raised irq")
    relock_us = (await acquire(dut, closed, apb)) * 1e6
    status, vctrl = await check_locked_loop(dut, closed, apb)
    check(status["band"] in expected_bands(params, target_hz), f"band {status['band']} for 1.1 GHz")
    check(status["lost"] == 0, "a FREQ write set lost")
    check(min(closed.sel_high[-1:] or [0]) > written, "spine not held on the reference until the new lock")
    closed.stop()
    note("frequency_write_in_lock", relock_us=round(relock_us, 3), band=status["band"])


@cocotb.test()
async def fraction_to_integer(dut):
    params = load_params()
    closed, apb = await power_up(dut, params, 8, 0x1999)
    await acquire(dut, closed, apb)
    await check_locked_loop(dut, closed, apb)
    fractional = [ratio for time, ratio in closed.ratio_log[-200:]]
    check(7 in fractional and 9 in fractional, "no modulation at N = 8, F = 0.1")

    await apb.set_frequency(9, 0)
    changed = closed.now()
    relock_us = (await acquire(dut, closed, apb)) * 1e6
    await check_locked_loop(dut, closed, apb)
    after = [ratio for time, ratio in closed.ratio_log if time > changed + 2e-6]
    check(after and set(after) == {9}, f"ratios {sorted(set(after))} after the change to N = 9, F = 0")
    closed.stop()
    note("fraction_to_integer", relock_us=round(relock_us, 3), cycles_checked=len(after))


@cocotb.test()
async def reset_in_lock(dut):
    params, closed, apb = await locked_at(dut, 1.2e9)

    await Timer(3333, "ps")
    dut.rst_n.value = 0
    reset_at = closed.now()
    await Timer(1, "ns")
    values = {name: getattr(dut, name).value for name in
              ("en", "band", "preset", "sel_pll", "ratio", "locked", "irq")}
    expected = {"en": 1, "band": 16, "preset": 1, "sel_pll": 0, "ratio": 8, "locked": 0, "irq": 0}
    for name, value in values.items():
        check(value.is_resolvable and int(value) == expected[name],
              f"{name} = {value} during reset, expected {expected[name]}")
    await Timer(100, "ns")
    dut.rst_n.value = 1
    released = closed.now()
    relock_us = (await acquire(dut, closed, apb)) * 1e6
    status, _ = await check_locked_loop(dut, closed, apb)
    check(status["band"] in expected_bands(params, 1.0e9), f"band {status['band']} after reset")

    # sel_pll at once, en through reset and two cycles low after it
    sel_falls = [t for t, level in closed.sel_changes if level == 0 and t >= reset_at]
    check(sel_falls and sel_falls[0] - reset_at < 1e-9, "sel_pll did not fall at reset")
    en_falls = [t for t, level in closed.en_changes if level == 0 and t >= reset_at]
    check(en_falls and en_falls[0] >= released - 1e-12, "en fell inside the reset in lock")
    rises = [t for t, level in closed.en_changes if level == 1 and t > en_falls[0]]
    check(rises and rises[0] - en_falls[0] > 1.9 * REF_S, "en low for under two cycles after the reset in lock")
    closed.stop()
    note("reset_in_lock", relock_us=round(relock_us, 3), band=status["band"],
         en_high_ns=round((en_falls[0] - sel_falls[0]) * 1e9, 1), en_low_ns=round((rises[0] - en_falls[0]) * 1e9, 1))


@cocotb.test()
async def band_override(dut):
    params = load_params()
    target_hz = 1.0e9
    band = expected_bands(params, target_hz)[0]
    n, code = setting(target_hz, params.fref_hz)
    closed, apb = await power_up(dut, params, n, code, loop_word=(16 << 8) | (1 << 5) | band)
    lock_us = (await acquire(dut, closed, apb)) * 1e6
    status, _ = await check_locked_loop(dut, closed, apb)
    check(status["band"] == band, f"band {status['band']} against the override {band}")
    check(lock_us < 1.2 + 12, f"lock after {lock_us:.2f} us with the search skipped")
    closed.stop()
    note("band_override", lock_us=round(lock_us, 3), band=band)


# EN AND SEL ORDER
REF_S = 10e-9


def order_after_select_drop(closed, start, name):
    """Times of sel_pll falling, en falling and en rising again, after start."""
    sel_falls = [t for t, level in closed.sel_changes if level == 0 and t >= start]
    en_falls = [t for t, level in closed.en_changes if level == 0 and t >= start]
    check(sel_falls, f"{name}: sel_pll never fell")
    check(en_falls, f"{name}: en never fell")
    sel_fall, en_fall = sel_falls[0], en_falls[0]
    check(en_fall > sel_fall, f"{name}: en fell {(sel_fall - en_fall) * 1e9:.1f} ns before sel_pll")
    held = en_fall - sel_fall
    check(held > 2.9 * REF_S, f"{name}: en fell {held * 1e9:.1f} ns after sel_pll, not three reference cycles")
    rises = [t for t, level in closed.en_changes if level == 1 and t > en_fall]
    return sel_fall, en_fall, rises[0] if rises else None


@cocotb.test()
async def power_up_order(dut):
    params = load_params()
    n, code = setting(1.0e9, params.fref_hz)
    closed, apb = await power_up(dut, params, n, code)
    release = RESET_NS * 1e-9
    await Timer(2, "us")
    check(closed.en_changes and closed.en_changes[0][1] == 1, "en not high at the start of reset")
    during = [t for t, level in closed.en_changes if level == 0 and t < release - 1e-12]
    check(not during, f"en fell at {during[0] * 1e9 if during else 0:.1f} ns, inside reset")
    falls = [t for t, level in closed.en_changes if level == 0]
    check(falls and release < falls[0] <= release + REF_S, "en did not fall within a cycle of the release of reset")
    check(any(abs(t + closed.half_ref - falls[0]) < 1e-12 for t in closed.ref_times),
          "en did not fall at a falling reference edge")
    rises = [t for t, level in closed.en_changes if level == 1 and t > falls[0]]
    check(rises, "en never rose after the power-up clear")
    low_s = rises[0] - falls[0]
    check(low_s > 1.9 * REF_S, f"en low for {low_s * 1e9:.1f} ns after reset, under two cycles")
    check(not closed.sel_changes, "sel_pll moved during the power-up")
    check(int(dut.preset.value) == 1, "preset released within 2 us of power-up")
    closed.stop()
    note("power_up_order", en_low_ns=round(low_s * 1e9, 1))


@cocotb.test()
async def disable_in_lock(dut):
    _, closed, apb = await locked_at(dut, 1.0e9)

    written = closed.now()
    await apb.write(ADDR_CTRL, 0b0010)
    await Timer(300, "ns")
    check(int(dut.en.value) == 0, "en high 300 ns after the disable")
    check(int(dut.sel_pll.value) == 0 and int(dut.preset.value) == 1, "loop not held on the reference while disabled")
    check(int(dut.irq.value) == 0, "a disable raised irq")
    sel_fall, en_fall, _ = order_after_select_drop(closed, written, "disable")
    check(sel_fall - written < 6 * REF_S, f"sel_pll fell {(sel_fall - written) * 1e9:.0f} ns after the write")

    enabled = closed.now()
    await apb.write(ADDR_CTRL, 0b0011)
    await Timer(100, "ns")
    rises = [t for t, level in closed.en_changes if level == 1 and t > en_fall]
    check(rises and rises[0] > enabled, "en rose before enable was written back")
    relock_us = (await acquire(dut, closed, apb)) * 1e6
    check(relock_us > 1.0, f"lock {relock_us:.2f} us after enable, no bias wait")
    await check_locked_loop(dut, closed, apb)
    closed.stop()
    note("disable_in_lock", en_after_sel_ns=round((en_fall - sel_fall) * 1e9, 1),
         en_low_ns=round((rises[0] - en_fall) * 1e9, 1), relock_us=round(relock_us, 3))


@cocotb.test()
async def loss_of_lock_clears_switch(dut):
    # div is kept from the logic for good in lock, as from an oscillator that stopped
    _, closed, apb = await locked_at(dut, 1.0e9)

    closed.hide_div = 10 ** 9
    stopped = closed.now()
    await Timer(300, "ns")
    sel_fall, en_fall, en_rise = order_after_select_drop(closed, stopped, "loss of lock")
    check(sel_fall - stopped < 60e-9, f"sel_pll fell {(sel_fall - stopped) * 1e9:.0f} ns after div stopped")
    check(en_fall - sel_fall < 6 * REF_S, f"en fell {(en_fall - sel_fall) * 1e9:.0f} ns after sel_pll")
    check(en_rise is None or en_rise - en_fall > 1.9 * REF_S, "en low for under two cycles")
    status = await apb.status()
    check(status["lost"] == 1, "lost not set")
    closed.stop()
    note("loss_of_lock_clears_switch", sel_ns=round((sel_fall - stopped) * 1e9, 1),
         en_after_sel_ns=round((en_fall - sel_fall) * 1e9, 1))


# CALIBRATION BOUNDS
REACH_TEST_US = 12       # the reach test ends the search before the acquisition limit could


def scaled_table(params, factor):
    scaled = params
    for band in range(band_count(params)):
        scaled = scaled_band(scaled, band, factor)
    return scaled


@cocotb.test()
async def below_bottom_band(dut):
    # Every band raised so that band 0 runs 10% above 0.8 GHz at the preset
    # (count 281.6, beyond the reach of 16).
    params = load_params()
    factor = 0.88e9 / preset_hz(params, 0)
    closed, apb = await power_up(dut, scaled_table(params, factor), 8, 0)
    failed = await wait_until(dut, closed, lambda: int(dut.state.value) == 8, 30)
    fail_us = closed.now() * 1e6
    status = await apb.status()
    check(failed, f"no calibration failure within 30 us, state {status['state']}")
    check(status["cal_fail"] == 1, "cal_fail not set")
    check(status["band"] == 0, f"search ended on band {status['band']}, not band 0")
    check(fail_us < REACH_TEST_US, f"cal_fail at {fail_us:.2f} us, not from the reach test")
    check(all(level == 1 for _, level in closed.preset_changes), "preset released before the failure")
    check(not closed.sel_high, "spine handed to the loop")
    closed.stop()
    note("below_bottom_band", fail_us=round(fail_us, 3), scale=round(factor, 4))


@cocotb.test()
async def force_ref_in_lock(dut):
    _, closed, apb = await locked_at(dut, 1.0e9)

    await apb.write(ADDR_CTRL, 0b0111)
    forced = closed.now()
    await Timer(100, "ns")
    check(int(dut.sel_pll.value) == 0, "spine on the loop 100 ns after force_ref")
    await Timer(2, "us")
    check(locked_now(dut), "lock lost under force_ref")
    check(int(dut.preset.value) == 0 and int(dut.en.value) == 1, "loop disturbed by force_ref")
    check(not [t for t in closed.sel_high if t > forced], "sel_pll rose under force_ref")
    await apb.write(ADDR_CTRL, 0b0011)
    await Timer(100, "ns")
    check(int(dut.sel_pll.value) == 1, "spine not back on the loop after force_ref was cleared")
    closed.stop()
    note("force_ref_in_lock")


# LOCK WINDOWS
LOCK_WINDOWS = 4


def first_release(closed, after=0.0):
    releases = [t for t, level in closed.preset_changes if level == 0 and t >= after]
    check(releases, "preset never released")
    return releases[0]


def window_good(closed, end):
    return closed.window_count(end) == 64 and not [k for k in closed.slips if end - 63 <= k <= end]


def expected_lock_edge(closed, release):
    """Reference edge of lock from the edge times: the end of the fourth good window in a row."""
    run = 0
    for end in closed.window_ends(release):
        run = run + 1 if window_good(closed, end) else 0
        if run == LOCK_WINDOWS:
            return end
    raise CaseError("no four good windows in a row after the release")


def check_windows_match(closed, last_edge):
    """The RTL's window counts against those from the edge times, up to last_edge."""
    judged = [(end, count) for end, count in closed.windows if end <= last_edge]
    check(judged, "the RTL closed no lock window")
    for end, count in judged:
        expected = closed.window_count(end)
        check(count == expected, f"window ending at edge {end}: RTL {count}, edges {expected}")
    return judged


def edge_time_matches(closed, time, edge):
    return abs(time - closed.ref_times[edge]) < 1e-12


async def override_power_up(dut, target_hz, div_offset=None):
    # The override skips the search, so preset is released 1.3 us after power-up.
    params = load_params()
    band = expected_bands(params, target_hz)[0]
    n, code = setting(target_hz, params.fref_hz)
    closed, apb = await power_up(dut, params, n, code, loop_word=(16 << 8) | (1 << 5) | band,
                                 div_offset=div_offset)
    return params, closed, apb


@cocotb.test()
async def lock_after_four_windows(dut):
    _, closed, apb = await override_power_up(dut, 1.0e9)
    await acquire(dut, closed, apb)
    release = first_release(closed)
    lock_edge = expected_lock_edge(closed, release)
    check(edge_time_matches(closed, closed.lock_rises[0], lock_edge),
          f"lock at {closed.lock_rises[0] * 1e6:.4f} us, expected at the end of the fourth good window, "
          f"{closed.ref_times[lock_edge] * 1e6:.4f} us")
    judged = check_windows_match(closed, lock_edge)
    settling = [count for end, count in judged if not window_good(closed, end)]
    await check_locked_loop(dut, closed, apb)
    closed.stop()
    note("lock_after_four_windows", windows=len(judged), settling="/".join(str(c) for c in settling) or "none")


@cocotb.test()
async def bad_window_in_acquisition(dut):
    # One div edge is kept from the logic in the window after two good ones,
    # so that window reads 63 with a slip and the good windows count again from 0.
    _, closed, apb = await override_power_up(dut, 1.0e9)
    released = await wait_until(dut, closed, lambda: int(dut.preset.value) == 0, 20, step_ns=10)
    check(released, "preset not released within 20 us")

    def two_good():
        return len(closed.windows) >= 2 and all(count == 64 for _, count in closed.windows[-2:])

    found = await wait_until(dut, closed, two_good, closed.now() * 1e6 + 3, step_ns=10)
    check(found and not closed.lock_rises, "no two good windows before lock")
    await Timer(300, "ns")
    closed.hide_div = 1
    await acquire(dut, closed, apb)

    release = first_release(closed)
    ends = list(closed.window_ends(release))
    bad = [index for index, end in enumerate(ends) if end <= len(closed.ref_times) - 1
           and not window_good(closed, end)]
    check(bad, "no bad window seen")
    good_before = 0
    for end in reversed(ends[:bad[-1]]):
        if not window_good(closed, end):
            break
        good_before += 1
    check(good_before >= 2, f"only {good_before} good windows before the bad one")
    check(bad[-1] + LOCK_WINDOWS < len(ends) and ends[bad[-1] + LOCK_WINDOWS] <= len(closed.ref_times) - 1,
          f"lock at {closed.lock_rises[0] * 1e6:.4f} us, before four good windows after the bad one")
    lock_edge = ends[bad[-1] + LOCK_WINDOWS]
    check(edge_time_matches(closed, closed.lock_rises[0], lock_edge),
          f"lock at {closed.lock_rises[0] * 1e6:.4f} us, expected four good windows after the bad one, "
          f"{closed.ref_times[lock_edge] * 1e6:.4f} us")
    check_windows_match(closed, lock_edge)
    closed.stop()
    note("bad_window_in_acquisition", good_before=good_before,
         bad_count=closed.window_count(ends[bad[-1]]), windows=bad[-1] + LOCK_WINDOWS + 1)


# LOSS OF LOCK FROM THE WINDOWS
def locked_windows(closed, since):
    """(edge, count) of every RTL window closed in lock after time since."""
    return [(end, count) for end, count in closed.windows
            if closed.ref_times[end] > since and closed.ref_times[end] > closed.lock_rises[-1]]


def first_select_fall(closed, since):
    falls = [t for t, level in closed.sel_changes if level == 0 and t > since]
    return falls[0] if falls else None


@cocotb.test()
async def wander_at_sampling_edge(dut):
    # div is moved in the logic's view until its mean sits on the rising
    # reference edge, where the modulator's wander carries it back and forth
    # across the sampling point. Single windows then read 63 or 65, but every
    # two in a row sum to 128 +- 1, so lock must hold.
    target_hz = 1.0345e9
    offset = {"shift": 0.0, "start": 0.0, "ramp": 2e-6}

    def div_offset(time):
        return offset["shift"] * min(1.0, max(0.0, (time - offset["start"]) / offset["ramp"]))

    _, closed, apb = await locked_at(dut, target_hz, div_offset)

    now = closed.now()
    lags = []
    for ref in closed.ref_times:
        if ref > now - 1e-6:
            index = closed.divs_before(ref)
            if index < len(closed.div_times):
                lags.append(closed.div_times[index] - ref)
    lag = float(np.mean(lags))
    offset.update(shift=REF_S - lag, start=closed.loop.t + REF_S)
    hold_start = closed.now()
    await Timer(2 + 16 * 0.64, "us")

    windows = locked_windows(closed, hold_start)
    check(len(windows) >= 16, f"only {len(windows)} windows judged")
    off = [(end, count) for end, count in windows if count != 64]
    check(off, "no window read 63 or 65, so div never wandered across the sampling edge")
    check(closed.lock_rises[0] < closed.ref_times[off[0][0] - 64], "locked not high before the first 63 or 65")
    check(len(closed.lock_rises) == 1 and locked_now(dut), "lock dropped with div at the sampling edge")
    check(first_select_fall(closed, hold_start) is None, "spine taken from the loop")
    check(int(dut.irq.value) == 0, "irq raised by wander")
    check(not [k for k in closed.slips if closed.ref_times[k] > hold_start], "slip flagged by wander")
    counts = [count for _, count in windows]
    check(set(counts) <= {63, 64, 65}, f"window counts {sorted(set(counts))}")
    pairs = [a + b for a, b in zip(counts, counts[1:])]
    check(all(127 <= pair <= 129 for pair in pairs), f"pair sums {sorted(set(pairs))}")
    check_windows_match(closed, windows[-1][0])
    status = await apb.status()
    check(status["lost"] == 0 and status["state"] == "LOCKED", f"state {status['state']}, lost {status['lost']}")
    closed.stop()
    note("wander_at_sampling_edge", lag_ns=round(lag * 1e9, 3), windows=len(windows), off_windows=len(off),
         counts="/".join(str(c) for c in counts[:12]))


async def steady_count_off(dut, name, fast):
    # The logic sees div one count a window fast or slow while the loop
    # itself stays in lock. The phase moves 0.16 ns a cycle, so the two
    # samplers see it cross their edges about 30 cycles apart and flag no
    # slip, and single windows read 64 or one off. Two in a row sum to 130 or
    # 126, which must drop lock.
    base = 40e-9 if fast else 0.0
    drift = {"start": None}

    def div_offset(time):
        if drift["start"] is None or time < drift["start"]:
            return base
        moved = (time - drift["start"]) / 64
        return max(0.0, base - moved) if fast else base + moved

    _, closed, apb = await locked_at(dut, 1.0e9, div_offset)

    drift["start"] = closed.loop.t + REF_S
    start = closed.now()
    dropped = await wait_until(dut, closed, lambda: int(dut.sel_pll.value) == 0, start * 1e6 + 2.5, step_ns=10)
    check(dropped, "lock held through 2.5 us of one count a window")
    drop = first_select_fall(closed, start)
    windows = locked_windows(closed, start)
    check(len(windows) >= 2, f"loss after {len(windows)} windows")
    counts = [count for _, count in windows]
    expected = 65 if fast else 63
    check(counts[-1] == expected and counts[-2] in (64, expected),
          f"windows {counts} before the loss, expected two of about {expected}")
    check(counts[-1] + counts[-2] in (130, 126), f"loss on windows {counts}, whose last two do not sum to 130 or 126")
    check(all(abs(count - 64) <= 1 for count in counts), f"a window off by two in {counts}")
    check(edge_time_matches(closed, drop, windows[-1][0]), "loss not at the end of the second window off")
    check(not [k for k in closed.slips if closed.ref_times[k] > start], "a slip was flagged")
    check_windows_match(closed, windows[-1][0])
    await Timer(50, "ns")
    check(int(dut.irq.value) == 1, "irq low after the loss of lock")
    closed.stop()
    note(name, windows="/".join(str(c) for c in counts), loss_us=round((drop - start) * 1e6, 3))


@cocotb.test()
async def count_off_fast(dut):
    await steady_count_off(dut, "count_off_fast", fast=True)


@cocotb.test()
async def count_off_slow(dut):
    await steady_count_off(dut, "count_off_slow", fast=False)


@cocotb.test()
async def two_counts_off(dut):
    # In lock one window reads 63 and the next 66, each from a slow ramp of
    # div's delay in the logic's view. The pair sums to 129, so only the
    # single-window test (off by two or more) may drop lock, at the end of
    # the window that reads 66.
    base = 40e-9
    ramps = {"first": None, "second": None, "length": 48 * REF_S}

    def div_offset(time):
        if ramps["first"] is None:
            return base
        up = min(1.0, max(0.0, (time - ramps["first"]) / ramps["length"]))
        down = min(1.0, max(0.0, (time - ramps["second"]) / ramps["length"]))
        return base + 10e-9 * up - 20e-9 * down

    _, closed, apb = await locked_at(dut, 1.0e9, div_offset)

    count_then = len(closed.windows)
    found = await wait_until(dut, closed, lambda: len(closed.windows) > count_then, closed.now() * 1e6 + 1,
                             step_ns=5)
    check(found, "no window end in lock")
    start_edge = closed.windows[-1][0]
    start_time = closed.ref_times[start_edge]
    ramps.update(first=start_time + 4 * REF_S, second=start_time + 68 * REF_S)
    start = closed.now()
    await Timer(1500, "ns")

    drop = first_select_fall(closed, start)
    check(drop is not None, "lock held through a window off by two")
    first, second = start_edge + 64, start_edge + 128
    counts = (closed.window_count(first), closed.window_count(second))
    check(counts == (63, 66), f"windows read {counts}, the case needs 63 and 66")
    check(edge_time_matches(closed, drop, second),
          f"loss at {drop * 1e6:.4f} us, not at the end of the window that read 66 ({closed.ref_times[second] * 1e6:.4f} us)")
    check(not [k for k in closed.slips if closed.ref_times[k] > start], "a slip was flagged")
    check_windows_match(closed, second)
    closed.stop()
    note("two_counts_off", windows=f"{counts[0]}/{counts[1]}")


# OUT-OF-RANGE SETTINGS
BAD_FREQ = [(12, 0x8000), (12, 0xFFFF), (12, 0x0001), (13, 0x0000), (14, 0x0000), (15, 0xFFFF),
            (7, 0xFFFF), (0, 0x0000)]


@cocotb.test()
async def bad_settings(dut):
    # Each setting outside 8.0 to 12.0, and a reach of 0, is written in lock.
    # Each must set rejected and change nothing else.
    _, closed, apb = await locked_at(dut, 1.0e9)
    freq_before = await apb.read(ADDR_FREQ)
    loop_before = await apb.read(ADDR_LOOP)
    start = closed.now()
    writes = [(ADDR_FREQ, (n << 16) | code, f"N = {n}, F = 0x{code:04X}") for n, code in BAD_FREQ]
    writes.append((ADDR_LOOP, (0 << 8) | 16, "reach 0"))
    for address, word, label in writes:
        await apb.write(address, word)
        await Timer(100, "ns")
        status = await apb.status()
        check(status["rejected"] == 1, f"{label} not rejected")
        check(status["state"] == "LOCKED" and status["lost"] == 0 and status["locked"] == 1,
              f"{label}: state {status['state']}, lost {status['lost']}")
        check(int(dut.irq.value) == 0, f"{label} raised irq")
        check(int(dut.sel_pll.value) == 1 and int(dut.preset.value) == 0, f"{label} moved the spine or preset")
        check(await apb.read(ADDR_FREQ) == freq_before, f"{label} changed FREQ")
        check(await apb.read(ADDR_LOOP) == loop_before, f"{label} changed LOOP")
        await apb.write(ADDR_STATUS, 1 << 3)
        status = await apb.status()
        check(status["rejected"] == 0, f"rejected not cleared after {label}")
    check(first_select_fall(closed, start) is None, "spine left the loop")
    check(not [t for t, _ in closed.preset_changes if t > start], "preset moved")
    check(len(closed.lock_rises) == 1, "lock taken again")
    ratios = {ratio for time, ratio in closed.ratio_log if time > start}
    check(ratios == {10}, f"ratios {sorted(ratios)} after the rejected writes, expected 10")
    await check_locked_loop(dut, closed, apb)

    # the top of the range is taken
    await apb.set_frequency(12, 0)
    await Timer(100, "ns")
    status = await apb.status()
    check(status["rejected"] == 0, "N = 12, F = 0 rejected")
    check(int(dut.sel_pll.value) == 0 and status["state"] != "LOCKED", "N = 12, F = 0 did not start a new search")
    check(await apb.read(ADDR_FREQ) == 12 << 16, "N = 12, F = 0 not written")
    closed.stop()
    note("bad_settings", rejected=len(writes))


# RESET VALUES IN USE
@cocotb.test()
async def loss_without_ctrl_write(dut):
    # CTRL is never written, so auto_return comes from its reset value and a
    # loss of lock must lead to a new lock.
    _, closed, apb = await locked_at(dut, 1.0e9)
    closed.hide_div = 1
    lost_at = closed.now()
    relock_us = (await acquire(dut, closed, apb)) * 1e6
    status, _ = await check_locked_loop(dut, closed, apb)
    check(first_select_fall(closed, lost_at) is not None, "no loss of lock after the withheld edge")
    check(status["lost"] == 1, "lost not set")
    closed.stop()
    note("loss_without_ctrl_write", relock_us=round(relock_us, 3))


# STOPPED REFERENCE
@cocotb.test()
async def reference_stopped(dut):
    # clk_ref stops for 3 us in lock, for the model's phase detector too. The
    # watchdog must raise irq and preset with the spine still on the loop,
    # and the loop must lock again once the reference is back.
    params, closed, apb = await locked_at(dut, 1.0e9)
    loop = closed.loop
    stop_s = 3e-6
    stop = max(loop.t, closed.now()) + 1e-12
    loop.ref_gap = (stop, stop + stop_s)
    band = loop.band
    held_hz = preset_hz(params, band)
    lowest_hz, preset_at, irq_at = float("inf"), None, None
    while closed.now() < stop + stop_s - 20e-9:
        await Timer(10, "ns")
        lowest_hz = min(lowest_hz, float(loop.tuning.hz(loop.band, loop.vctrl)))
        if preset_at is None and int(dut.preset.value):
            preset_at = closed.now()
        if irq_at is None and int(dut.irq.value):
            irq_at = closed.now()
        check(int(dut.sel_pll.value) == 1, f"spine taken from the loop {(closed.now() - stop) * 1e9:.0f} ns "
                                            "into the stop")
        check(int(dut.en.value) == 1, "en fell while the reference was stopped")
    check(preset_at is not None and preset_at - stop < 200e-9, "preset not asserted within 200 ns of the stop")
    check(irq_at is not None and irq_at - stop < 200e-9, "irq not raised within 200 ns of the stop")
    end_hz = float(loop.tuning.hz(loop.band, loop.vctrl))
    check(abs(end_hz / held_hz - 1) < 0.01, f"oscillator at {end_hz / 1e9:.4f} GHz at the end of the stop, "
                                           f"not held at the band's preset {held_hz / 1e9:.4f} GHz")

    relock_us = (await acquire(dut, closed, apb)) * 1e6
    status, _ = await check_locked_loop(dut, closed, apb)
    check(status["ref_stopped"] == 1 and status["lost"] == 1,
          f"ref_stopped {status['ref_stopped']}, lost {status['lost']} after the stop")
    await apb.write(ADDR_STATUS, (1 << 4) | (1 << 1))
    await Timer(50, "ns")
    check(int(dut.irq.value) == 0, "irq still high after ref_stopped and lost were cleared")
    closed.stop()
    note("reference_stopped", preset_ns=round((preset_at - stop) * 1e9, 1), irq_ns=round((irq_at - stop) * 1e9, 1),
         lowest_ghz=round(lowest_hz / 1e9, 4), held_ghz=round(end_hz / 1e9, 4), relock_us=round(relock_us, 3))


class DriftingTuning:
    """The band's frequency moves by rate per second and follows vctrl only between floor_v and ceiling_v.

    The factor moves only when the case sets time, so that a trial step of
    the loop and the step that follows it see the same oscillator.
    """

    def __init__(self, base, start, rate, floor_v, ceiling_v):
        self.base, self.start, self.rate = base, start, rate
        self.floor_v, self.ceiling_v = floor_v, ceiling_v
        self.time = start

    def factor(self):
        return max(0.5, 1 + self.rate * (self.time - self.start))

    def hz(self, band, vctrl):
        return self.base.hz(band, np.clip(vctrl, self.floor_v, self.ceiling_v)) * self.factor()

    def kvco(self, band, vctrl):
        return self.base.kvco(band, vctrl) * self.factor()


@cocotb.test()
async def drift_to_loss(dut):
    # In lock the band falls by 1 % a microsecond and cannot rise above its
    # 1.2 V figure. The loop follows until vctrl passes 1.2 V, and then div
    # falls behind too slowly for the two samplers to agree on a slip, so
    # only the window count can see the loss.
    target_hz = 1.0e9
    _, closed, apb = await locked_at(dut, target_hz)

    loop = closed.loop
    drift = DriftingTuning(loop.tuning, loop.t, -1e4, -np.inf, WINDOW_V[1])
    loop.tuning = drift
    start = closed.now()
    while closed.now() < start + 30e-6 and int(dut.irq.value) == 0:
        drift.time = loop.t
        await Timer(20, "ns")
    check(int(dut.irq.value) == 1, "lock held through 30 us of drift")
    short_pct = 100 * (1 - drift.hz(loop.band, loop.vctrl) / target_hz)
    check(short_pct < 5, f"loss of lock seen with the oscillator {short_pct:.1f} % slow")
    closed.stop()
    note("drift_to_loss", lost_us=round((closed.now() - start) * 1e6, 2), short_pct=round(short_pct, 2))


@cocotb.test()
async def drift_to_loss_fast(dut):
    # In lock the band rises by 0.25 % a microsecond and stops following
    # vctrl 30 mV below its lock level. Once vctrl is there, div gains on the
    # reference by a growing share, and lock must drop while the oscillator is
    # less than 2.5 % fast: two windows of 65 are 1.6 %, one of 66 is 3.1 %.
    target_hz = 1.0e9
    _, closed, apb = await locked_at(dut, target_hz)

    loop = closed.loop
    drift = DriftingTuning(loop.tuning, loop.t, 2.5e3, loop.vctrl - 0.03, np.inf)
    loop.tuning = drift
    start = closed.now()
    while closed.now() < start + 30e-6 and int(dut.irq.value) == 0:
        drift.time = loop.t
        await Timer(20, "ns")
    check(int(dut.irq.value) == 1, "lock held through 30 us of drift")
    fast_pct = 100 * (drift.hz(loop.band, loop.vctrl) / target_hz - 1)
    check(fast_pct < 2.5, f"loss of lock seen with the oscillator {fast_pct:.2f} % fast")
    check(not [k for k in closed.slips if closed.ref_times[k] > start], "a slip was flagged")
    closed.stop()
    note("drift_to_loss_fast", lost_us=round((closed.now() - start) * 1e6, 2), fast_pct=round(fast_pct, 2))


@cocotb.test()
async def close_final_choice(dut):
    # The target is the highest, on a 0.1 MHz grid, at which the search's
    # Python copy still keeps band b against b + 1 for every count the
    # windows can read. The two distances then differ by about one count.
    from model import search
    params = load_params()
    lower = max(band for band in range(band_count(params) - 1) if preset_hz(params, band) <= 1.0e9)
    low_hz, high_hz = preset_hz(params, lower), preset_hz(params, lower + 1)
    table = {band: band_table(params, band) for band in range(band_count(params))}
    volts = np.asarray(params.volts, dtype=float)
    target_hz = None
    for step in range(int((high_hz - low_hz) / 1e5)):
        trial_hz = low_hz + 1e5 * step
        outcomes = search.band_search(volts, table, params.pump.preset_v, trial_hz, params.fref_hz)
        if {o.band for o in outcomes} == {lower}:
            target_hz = trial_hz
    check(target_hz is not None, f"no target keeps band {lower} in the search model")
    n, code = setting(target_hz, params.fref_hz)
    closed, apb = await power_up(dut, params, n, code)
    done = await wait_until(dut, closed, lambda: int(dut.state.value) in (5, 6, 8), 14)
    status = await apb.status()
    check(done, f"search not finished within 14 us, state {status['state']}")
    check(status["band"] == lower, f"band {status['band']} kept, expected {lower}")
    closed.stop()
    note("close_final_choice", band=status["band"], target_ghz=round(target_hz / 1e9, 5))


@cocotb.test()
async def search_matches_model(dut):
    # The search of the Python copy (model/search.py) against the RTL's
    from model import search
    params = load_params()
    table = {band: band_table(params, band) for band in range(band_count(params))}
    volts = np.asarray(params.volts, dtype=float)
    closed, apb = None, None
    chosen = []
    for target_hz in (0.85e9, 1.03e9, 1.17e9):
        n, code = setting(target_hz, params.fref_hz)
        if closed is None:
            closed, apb = await power_up(dut, params, n, code)
        else:
            await apb.set_frequency(n, code)
            await Timer(100, "ns")
        start = closed.now()
        done = await wait_until(dut, closed, lambda: int(dut.state.value) in (5, 6, 8), start * 1e6 + 14)
        status = await apb.status()
        check(done, f"search for {target_hz / 1e9:.3f} GHz not finished, state {status['state']}")
        outcomes = search.band_search(volts, table, params.pump.preset_v, target_hz, params.fref_hz)
        predicted = {(o.band, o.cal_fail) for o in outcomes}
        check((status["band"], bool(status["cal_fail"])) in predicted,
              f"{target_hz / 1e9:.3f} GHz: RTL band {status['band']} cal_fail {status['cal_fail']}, "
              f"model {sorted(predicted)}")
        chosen.append(status["band"])
    closed.stop()
    note("search_matches_model", bands="/".join(str(band) for band in chosen))


# REAL SLIP
@cocotb.test()
async def real_slip_top(dut):
    # The divider drops one div edge at 1.2 GHz in lock, so the pump drives up
    # until preset. The oscillator's highest frequency before preset is the
    # clock that the switch must pass.
    target_hz = 1.2e9
    _, closed, apb = await locked_at(dut, target_hz)

    loop = closed.loop
    closed.skip_div = 1
    start = closed.now()
    top_hz = 0.0
    while closed.now() < start + 300e-9 and int(dut.preset.value) == 0:
        top_hz = max(top_hz, float(loop.tuning.hz(loop.band, loop.vctrl)))
        await Timer(1, "ns")
    check(int(dut.preset.value) == 1, "preset not asserted within 300 ns of the dropped edge")
    preset_ns = (closed.now() - start) * 1e9
    check(top_hz > target_hz, "the oscillator did not run up after the dropped edge")
    closed.stop()
    note("real_slip_top", band=loop.band, top_ghz=round(top_hz / 1e9, 4), preset_ns=round(preset_ns, 1))

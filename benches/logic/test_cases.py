import json
import os

import cocotb
import numpy as np
from cocotb.triggers import Timer

from harness import (ADDR_CTRL, ADDR_STATUS, RESET_NS, WINDOW_V, band_count, band_table, check,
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


async def locked_at(dut, target_hz):
    """Power-up at target_hz with the typical parameters, held in lock for 2 us."""
    params = load_params()
    n, code = setting(target_hz, params.fref_hz)
    closed, apb = await power_up(dut, params, n, code)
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
    # The model's oscillator keeps its end slope past the table, so 1.35 GHz is
    # made unreachable by lowering every band until band 31 runs 10% below it
    # at the preset (count 232.7, beyond the reach of 16).
    params = load_params()
    top = band_count(params) - 1
    target_hz = 1.35e9
    factor = min(1.0, target_hz / 1.10 / preset_hz(params, top))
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
    check(falls and abs(falls[0] - release) < 1e-9, "en did not fall as reset was released")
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


@cocotb.test()
async def lock_after_four_windows(dut):
    # The override skips the search, so preset is released 1.3 us after power-up.
    params = load_params()
    target_hz = 1.0e9
    band = expected_bands(params, target_hz)[0]
    n, code = setting(target_hz, params.fref_hz)
    closed, apb = await power_up(dut, params, n, code, loop_word=(16 << 8) | (1 << 5) | band)
    await acquire(dut, closed, apb)
    releases = [t for t, level in closed.preset_changes if level == 0]
    check(releases, "preset never released")
    windows = (closed.lock_rises[0] - releases[0]) / (64 * REF_S)
    check(4 <= round(windows) <= 5, f"lock {windows:.2f} windows after the release, not four clean ones "
                                     "after at most one of settling")
    await check_locked_loop(dut, closed, apb)
    closed.stop()
    note("lock_after_four_windows", windows=round(windows, 3))


class DriftingTuning:
    """The band's frequency falls at rate per second, and stops rising above ceiling_v.

    The factor moves only when the case sets time, so that a trial step of
    the loop and the step that follows it see the same oscillator.
    """

    def __init__(self, base, start, rate, ceiling_v):
        self.base, self.start, self.rate, self.ceiling_v = base, start, rate, ceiling_v
        self.time = start

    def factor(self):
        return max(0.5, 1 - self.rate * (self.time - self.start))

    def hz(self, band, vctrl):
        return self.base.hz(band, np.minimum(vctrl, self.ceiling_v)) * self.factor()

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
    drift = DriftingTuning(loop.tuning, loop.t, 1e4, WINDOW_V[1])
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

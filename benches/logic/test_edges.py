import json
import os

import cocotb
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

REF_PS = 10_000
DIV_HIGH_PS = 1_000
CYCLES = 120
EVENT = 60               # cycle at which a pattern departs from a steady lag


def note(name, **figures):
    path = os.environ.get("LOGIC_SUMMARY")
    if path:
        with open(path, "a") as summary:
            summary.write(json.dumps({"case": name, **figures}) + "\n")


def rises(lags_ps):
    """div rising edges at lags_ps[k] after reference edge k; None leaves the edge out."""
    return [k * REF_PS + lag for k, lag in enumerate(lags_ps, start=1) if lag is not None]


async def drive(dut, div_rises_ps):
    events = []
    for k in range(1, CYCLES + 1):
        events += [(k * REF_PS, "clk_ref", 1), (k * REF_PS + REF_PS // 2, "clk_ref", 0)]
    for time in div_rises_ps:
        events += [(time, "div", 1), (time + DIV_HIGH_PS, "div", 0)]
    events.sort()
    start = round(get_sim_time("fs"))
    for time, name, level in events:
        wait = start + time * 1000 - round(get_sim_time("fs"))
        if wait > 0:
            await Timer(wait, "fs")
        getattr(dut, name).value = level


async def find_slips(dut, div_rises_ps):
    """Times of the slip pulses in ps, counted from the start of the pattern."""
    dut.clk_ref.value = 0
    dut.div.value = 0
    dut.align.value = 1
    dut.ref_reset_n.value = 0
    dut.div_reset_n.value = 0
    await Timer(1, "ns")
    dut.ref_reset_n.value = 1
    dut.div_reset_n.value = 1
    start = round(get_sim_time("fs")) // 1000
    flagged = []

    async def release_align():
        for _ in range(6):
            await RisingEdge(dut.clk_ref)
        dut.align.value = 0

    async def watch():
        while True:
            await RisingEdge(dut.slip)
            flagged.append(round(get_sim_time("fs")) // 1000 - start)

    cocotb.start_soon(release_align())
    watcher = cocotb.start_soon(watch())
    await drive(dut, div_rises_ps)
    watcher.cancel()
    return flagged


async def expect(dut, name, div_rises_ps, wanted, event_ps=None):
    flagged = await find_slips(dut, div_rises_ps)
    figures = {"slips": len(flagged)}
    if event_ps is not None and flagged:
        figures["after_ns"] = (flagged[0] - event_ps) / 1000
    note(name, **figures)
    assert len(flagged) == wanted, f"{len(flagged)} slips flagged, expected {wanted}"


def steady(lag_ps=3_000):
    return [lag_ps] * CYCLES


@cocotb.test()
async def steady_lag(dut):
    await expect(dut, "steady_lag", rises(steady()), 0)


@cocotb.test()
async def wander_across_falling_edge(dut):
    # edges alternately 5.1 and 4.9 ns after the reference
    lags = [5_100 if k % 2 else 4_900 for k in range(CYCLES)]
    await expect(dut, "wander_across_falling_edge", rises(lags), 0)


@cocotb.test()
async def lag_rests_across_falling_edge(dut):
    lags = [4_900] * EVENT + [5_100] * (CYCLES - EVENT)
    await expect(dut, "lag_rests_across_falling_edge", rises(lags), 0)


@cocotb.test()
async def wander_across_rising_edge(dut):
    lags = [9_900 if k % 2 else 10_100 for k in range(CYCLES)]
    await expect(dut, "wander_across_rising_edge", rises(lags), 0)


@cocotb.test()
async def lag_rests_across_rising_edge(dut):
    # the rising-edge sampler alone sees a lasting change, which is not a slip
    lags = [9_900] * EVENT + [10_100] * (CYCLES - EVENT)
    await expect(dut, "lag_rests_across_rising_edge", rises(lags), 0)


@cocotb.test()
async def late_edge_undone(dut):
    # one interval with no edge and the next with two, at both samplers
    lags = steady()
    lags[EVENT] = REF_PS + 1_000
    await expect(dut, "late_edge_undone", rises(lags), 0)


@cocotb.test()
async def missing_edge(dut):
    lags = steady()
    lags[EVENT] = None
    await expect(dut, "missing_edge", rises(lags), 1, event_ps=(EVENT + 1) * REF_PS + 3_000)


@cocotb.test()
async def extra_edge(dut):
    extra = (EVENT + 1) * REF_PS + 3_000 + 5_500
    await expect(dut, "extra_edge", sorted(rises(steady()) + [extra]), 1, event_ps=extra)

import bisect
import heapq
import math
import os
from dataclasses import replace
from pathlib import Path

import numpy as np
import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ADDR_CTRL = 0x0
ADDR_FREQ = 0x4
ADDR_LOOP = 0x8
ADDR_STATUS = 0xC

STATE = {0: "OFF", 1: "BIAS", 2: "CLEAR", 3: "SEARCH", 4: "FINAL",
         5: "ACQUIRE", 6: "LOCKED", 7: "LOST", 8: "FAIL", 9: "HANDOVER"}

DIV_HIGH_S = 2e-9        # div pulse width, shorter than the fastest div period
ALIGN_EDGES = 4          # reference edges from the release of preset to the first window
WINDOW_EDGES = 64        # reference edges in a lock window
RESET_NS = 40            # rst_n low at power-up, at least three reference cycles
WINDOW_V = (0.5, 1.2)    # control window


running_loop = None


class CaseError(AssertionError):
    pass


def check(condition, message):
    if not condition:
        raise CaseError(message)


def frequency_code(fraction):
    code = round(fraction * 65536)
    if not 0 <= code <= 0xFFFF:
        raise ValueError(f"fraction {fraction} outside 0 to 1")
    return code


# LOOP PARAMETERS
def params_path():
    path = os.environ.get("LOGIC_PARAMS")
    if not path:
        raise CaseError("no loop parameters given (LOGIC_PARAMS)")
    if not Path(path).is_file():
        raise CaseError(f"loop parameters {path} not found")
    return Path(path)


def load_params():
    from model.blocks import LoopParams
    return LoopParams.from_json(params_path())


def band_table(params, band):
    table = params.tuning_hz.get(band)
    if table is None:
        table = params.tuning_hz[str(band)]
    return np.asarray(table, dtype=float)


def preset_hz(params, band):
    return float(np.interp(params.pump.preset_v, np.asarray(params.volts, dtype=float),
                           band_table(params, band)))


def scaled_band(params, band, factor):
    tuning = {int(key): np.asarray(value, dtype=float) for key, value in params.tuning_hz.items()}
    tuning[band] = tuning[band] * factor
    return replace(params, tuning_hz=tuning)


def band_count(params):
    return len(params.tuning_hz)


# APB
class Apb:
    def __init__(self, dut):
        self.dut = dut
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.clk_ref)
        await Timer(1, "ns")
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await RisingEdge(dut.clk_ref)
        await Timer(1, "ns")
        dut.penable.value = 1
        await RisingEdge(dut.clk_ref)
        await Timer(1, "ns")
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.clk_ref)
        await Timer(1, "ns")
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await RisingEdge(dut.clk_ref)
        await Timer(1, "ns")
        dut.penable.value = 1
        await ReadOnly()
        value = int(dut.prdata.value)
        await RisingEdge(dut.clk_ref)
        await Timer(1, "ns")
        dut.psel.value = 0
        dut.penable.value = 0
        return value

    async def status(self):
        word = await self.read(ADDR_STATUS)
        return {"locked": word & 1, "lost": (word >> 1) & 1, "cal_fail": (word >> 2) & 1,
                "rejected": (word >> 3) & 1, "ref_stopped": (word >> 4) & 1,
                "band": (word >> 8) & 0x1F, "state": STATE.get((word >> 16) & 0xF, "?")}

    async def set_frequency(self, n, code):
        await self.write(ADDR_FREQ, (n << 16) | code)


# CLOSED LOOP
class ClosedLoop:
    """Drives clk_ref and div from the loop model and feeds the RTL's outputs back."""

    def __init__(self, dut, params, band=16, vctrl=None, enabled=False, preset=True):
        from model.loop import Loop
        self.dut = dut
        self.params = params
        self.origin_fs = round(get_sim_time("fs"))
        start_v = params.pump.preset_v if vctrl is None else vctrl
        self.loop = Loop(params, band, start_v, t=0.0, enabled=enabled, preset=preset)
        self.half_ref = 0.5 / params.fref_hz
        self.pending = []          # (time, order, kind) of edges still to be driven
        self.order = 0
        self.running = False
        self.hide_div = 0          # div edges kept from the RTL, to make a slip
        self.skip_div = 0          # div edges the divider itself drops, seen by the model's PFD too
        self.div_offset = None     # function of model time: extra delay of div on its way to the RTL
        self.ref_times = []
        self.div_times = []        # div rises as the RTL sees them
        self.windows = []          # (reference edge index, count) at each lock window's end in the RTL
        self.slips = []            # reference edge index at which the RTL flags a slip
        self.sel_high = []         # model times of rising sel_pll
        self.lock_rises = []
        self.last_locked = 0
        self.preset_changes = []
        self.vctrl_log = []
        self.ratio_log = []
        self.en_changes = []       # (time, level) of en, the first entry at the start
        self.sel_changes = []
        self.last_sel = 0
        self.last_preset = 1
        self.last_en = None
        self.task = None
        dut.clk_ref.value = 0
        dut.div.value = 0

    def schedule(self, time, kind):
        heapq.heappush(self.pending, (time, self.order, kind))
        self.order += 1

    def now(self):
        return (round(get_sim_time("fs")) - self.origin_fs) * 1e-15

    def start(self):
        # a case that failed leaves its loop running, and only one may drive the clocks
        global running_loop
        if running_loop is not None:
            running_loop.stop()
        running_loop = self
        self.running = True
        self.task = cocotb.start_soon(self.run())

    def stop(self):
        self.running = False
        if self.task is not None and not self.task.done():
            self.task.cancel()

    def apply_outputs(self):
        dut = self.dut
        loop = self.loop
        for name in ("en", "preset", "band", "sel_pll", "locked", "irq"):
            check(getattr(dut, name).value.is_resolvable, f"{name} unknown at {self.now() * 1e6:.3f} us")
        enabled = int(dut.en.value)
        loop.enabled = bool(enabled)
        if enabled != self.last_en:
            self.en_changes.append((self.now(), enabled))
        self.last_en = enabled
        preset = int(dut.preset.value)
        loop.preset = bool(preset)
        loop.band = int(dut.band.value)
        sel = int(dut.sel_pll.value)
        if sel and not self.last_sel:
            self.sel_high.append(self.now())
        if sel != self.last_sel:
            self.sel_changes.append((self.now(), sel))
        if preset != self.last_preset:
            self.preset_changes.append((self.now(), preset))
        self.last_sel = sel
        self.last_preset = preset
        locked = int(dut.locked.value)
        if locked and not self.last_locked:
            self.lock_rises.append(self.now())
        self.last_locked = locked

    def apply_ratio(self):
        ratio = self.dut.modulator.ratio_load.value
        check(ratio.is_resolvable, f"ratio unknown at {self.now() * 1e6:.3f} us")
        self.loop.ratio = int(ratio)
        # One cycle twice as long is one div edge that the divider never makes.
        if self.skip_div > 0:
            self.skip_div -= 1
            self.loop.ratio = 2 * int(ratio)
        self.ratio_log.append((self.now(), int(ratio)))

    async def run(self):
        dut = self.dut
        loop = self.loop
        self.apply_outputs()
        self.apply_ratio()
        while self.running:
            target = loop.next_event()
            if self.pending and self.pending[0][0] < target:
                target = self.pending[0][0]
            if not math.isfinite(target):
                target = loop.t + 2 * self.half_ref
            events = loop.advance(target)

            # Edges that fall within one fs of the last step go 1 fs late,
            # because the last step ended in the read-only phase.
            wait_fs = self.origin_fs + round(target * 1e15) - round(get_sim_time("fs"))
            if not events and not (self.pending and self.pending[0][0] <= target) and wait_fs <= 0:
                raise CaseError(f"loop model stands still at {loop.t * 1e6:.4f} us")
            await Timer(max(wait_fs, 1), "fs")

            for kind, time in events:
                if kind == "ref":
                    self.watch_lock_detector()
                    dut.clk_ref.value = 1
                    self.ref_times.append(time)
                    self.schedule(time + self.half_ref, "ref_fall")
                elif self.hide_div > 0:
                    self.hide_div -= 1
                elif self.div_offset is None:
                    self.rise_div(time)
                else:
                    self.schedule(time + self.div_offset(time), "div_rise")
            fell_div = False
            while self.pending and self.pending[0][0] <= target:
                time, _, kind = heapq.heappop(self.pending)
                if kind == "ref_fall":
                    dut.clk_ref.value = 0
                elif kind == "div_rise":
                    self.rise_div(time)
                else:
                    dut.div.value = 0
                    fell_div = True

            await ReadOnly()
            self.apply_outputs()
            if fell_div:
                self.apply_ratio()
            if events and events[-1][0] == "ref" and len(self.ref_times) % 50 == 0:
                self.vctrl_log.append((loop.t, loop.vctrl))

    def rise_div(self, time):
        if self.div_times and time - self.div_times[-1] < 2 * DIV_HIGH_S:
            raise CaseError(f"div edges {1e9 * (time - self.div_times[-1]):.2f} ns apart at {time * 1e6:.4f} us")
        self.dut.div.value = 1
        self.div_times.append(time)
        self.schedule(time + DIV_HIGH_S, "div_fall")

    def watch_lock_detector(self):
        # read just before the reference edge that acts on them
        dut = self.dut
        if int(dut.slip.value):
            self.slips.append(len(self.ref_times))
        if int(dut.window_end.value) and not int(dut.align.value) and int(dut.state.value) in (5, 6):
            self.windows.append((len(self.ref_times), int(dut.measured.value)))

    # QUERIES
    def level_at(self, changes, time):
        level = None
        for moment, value in changes:
            if moment > time:
                break
            level = value
        return level

    def div_count(self, start, end):
        return sum(1 for t in self.div_times if start < t <= end)

    def divs_before(self, time):
        return bisect.bisect_left(self.div_times, time)

    def window_count(self, end):
        """div edges in the lock window that ends at reference edge end, from the edge times.

        The count is sampled through two flops on the rising edge, so the
        window that the RTL closes at edge j holds the div edges between
        edges j - 66 and j - 2.
        """
        return self.divs_before(self.ref_times[end - 2]) - self.divs_before(self.ref_times[end - 66])

    def window_ends(self, release):
        """Reference edge indices at which lock windows end, from the release of preset."""
        first = bisect.bisect_left(self.ref_times, release - 1e-12)
        if first == len(self.ref_times) or abs(self.ref_times[first] - release) > 1e-12:
            raise CaseError(f"no reference edge at {release * 1e6:.4f} us")
        return range(first + ALIGN_EDGES + WINDOW_EDGES, len(self.ref_times), WINDOW_EDGES)

    def mean_div_hz(self, span_s):
        end = self.div_times[-1]
        edges = [t for t in self.div_times if t > end - span_s]
        return (len(edges) - 1) / (edges[-1] - edges[0])


async def wait_until(dut, loop, condition, limit_us, step_ns=100):
    while loop.now() < limit_us * 1e-6:
        await Timer(step_ns, "ns")
        if condition():
            return True
    return False


async def power_up(dut, params, n, code, apb=None, ctrl=None, loop_word=None, div_offset=None):
    """Reset, then the first register writes that software makes."""
    dut.rst_n.value = 0
    apb = apb or Apb(dut)
    await Timer(1, "ns")
    closed = ClosedLoop(dut, params)
    closed.div_offset = div_offset
    closed.start()
    await Timer(RESET_NS, "ns")
    dut.rst_n.value = 1
    if loop_word is not None:
        await apb.write(ADDR_LOOP, loop_word)
    await apb.set_frequency(n, code)
    if ctrl is not None:
        await apb.write(ADDR_CTRL, ctrl)
    return closed, apb


def locked_now(dut):
    value = dut.locked.value
    return value.is_resolvable and int(value) == 1


def expected_bands(params, target_hz):
    """Bands that the search may choose for a target.

    A 64-cycle count reads the floor or the ceiling of the true count, so the
    bit trials can end on a band up to 1/64 above the target. The final pair
    is then that band and the one above, and the nearer one wins, within the
    resolution of the 256-cycle counts.
    """
    resolution = 2 / 256
    frequencies = {band: preset_hz(params, band) for band in range(band_count(params))}
    best = min(abs(f - target_hz) for f in frequencies.values())
    bands = {band for band, f in frequencies.items() if abs(f - target_hz) <= best + resolution * target_hz}
    bands |= {band for band, f in frequencies.items()
              if target_hz < f <= target_hz * (65 / 64 + resolution)}
    return sorted(bands)

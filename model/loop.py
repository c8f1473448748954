import copy

import numpy as np

from model import mash

REF_FIRST = 10e-9
GAUSS_X, GAUSS_W = np.polynomial.legendre.leggauss(4)


class LoopError(Exception):
    pass


# FILTER
# Third-order passive filter as three capacitor voltages (nc1, cpout, vctrl).
# Between edges the pump current is constant, so each state advances exactly
# along the eigenvectors of the node matrix. Preset ties every node to the
# preset level so that each relaxes with r_preset times the total capacitance.
class Filter:
    def __init__(self, filt, preset_v):
        c = np.array([filt.c1, filt.c2, filt.c3])
        g1, g3 = 1 / filt.r1, 1 / filt.r3
        conductance = np.array([[-g1, g1, 0.0],
                                [g1, -g1 - g3, g3],
                                [0.0, g3, -g3]])
        self.a = conductance / c[:, None]
        self.b = np.array([0.0, 1 / filt.c2, 0.0])
        self.total_c = float(c.sum())
        self.capacitance = c
        self.modes = {False: self._modes(self.a)}
        if np.isfinite(filt.r_preset) and filt.r_preset > 0:
            rate = 1 / (filt.r_preset * self.total_c)
            self.modes[True] = self._modes(self.a - rate * np.eye(3))
            self.preset_drive = rate * preset_v * np.ones(3)
        self.preset_v = preset_v

    @staticmethod
    def _modes(a):
        values, vectors = np.linalg.eig(a)
        return values.real, vectors.real, np.linalg.inv(vectors.real)

    def drive(self, current, preset):
        if preset:
            if True not in self.modes:
                raise LoopError("the filter values carry no preset resistance")
            return self.preset_drive
        return self.b * current

    def at(self, x, current, preset, h):
        """States after h seconds of constant current; h may be an array."""
        values, vectors, inverse = self.modes[bool(preset)]
        h = np.atleast_1d(np.asarray(h, dtype=float))
        z0 = inverse @ x
        w = inverse @ self.drive(current, preset)
        rate = np.outer(h, values)
        grow = np.exp(rate)
        small = np.abs(rate) < 1e-9
        integral = np.where(small, h[:, None] * (1 + 0.5 * rate), np.expm1(rate) / np.where(small, 1.0, values))
        z = grow * z0 + integral * w
        return z @ vectors.T


# OSCILLATOR
class Tuning:
    def __init__(self, volts, tuning_hz):
        self.volts = np.asarray(volts, dtype=float)
        self.table = {int(band): np.asarray(hz, dtype=float) for band, hz in tuning_hz.items()}

    def hz(self, band, vctrl):
        if band not in self.table:
            raise LoopError(f"band {band} is not in the tuning table")
        volts, hertz = self.volts, self.table[band]
        vctrl = np.asarray(vctrl, dtype=float)
        inside = np.interp(vctrl, volts, hertz)
        low = hertz[0] + (vctrl - volts[0]) * (hertz[1] - hertz[0]) / (volts[1] - volts[0])
        high = hertz[-1] + (vctrl - volts[-1]) * (hertz[-1] - hertz[-2]) / (volts[-1] - volts[-2])
        # Outside the table the end slopes carry on, held above a fifth of the band's lowest frequency.
        value = np.where(vctrl < volts[0], low, np.where(vctrl > volts[-1], high, inside))
        return np.maximum(value, 0.2 * hertz[0])

    def kvco(self, band, vctrl):
        volts, hertz = self.volts, self.table[band]
        k = int(np.clip(np.searchsorted(volts, vctrl) - 1, 0, len(volts) - 2))
        return (hertz[k + 1] - hertz[k]) / (volts[k + 1] - volts[k])


# A loop starts settled at one vctrl, or from the three filter nodes
# (nc1, cpout, vctrl) that a transistor run measured.
def filter_state(vctrl):
    state = np.atleast_1d(np.asarray(vctrl, dtype=float))
    if state.shape == (1,):
        return np.full(3, float(state[0]))
    if state.shape != (3,) or not np.all(np.isfinite(state)):
        raise LoopError(f"a filter state is one voltage or three (nc1, cpout, vctrl), not {vctrl!r}")
    return state.copy()


# LOOP
# The divider counts oscillator periods: a cycle ends at the crossing
# div_phase + the cycle's ratio, and its div edge follows div_delay_s later.
# ratio is read when the cycle begins, at the first call after the div edge
# that starts it, so it is set in answer to that edge as the modulator's
# flops do. A call that runs on past a div edge reads the ratio in place, so
# a caller that changes it every cycle must step with advance(next_event()).
class Loop:
    def __init__(self, params, band, vctrl, t=0.0, ref_first=REF_FIRST, enabled=True, preset=False,
                 div_first=None, ratio=8):
        self.params = params
        self.band = int(band)
        self.enabled = enabled
        self.preset = preset
        self.ratio = ratio
        self.t = float(t)
        self.filter = Filter(params.filt, params.pump.preset_v)
        self.tuning = Tuning(params.volts, params.tuning_hz)
        self.x = filter_state(vctrl)
        vctrl = float(self.x[2])
        self.ref_period = 1 / params.fref_hz
        self.ref_first = float(ref_first)
        self.ref_count = max(0, int(np.floor((self.t - self.ref_first) / self.ref_period)) + 1)
        self.ref_gap = None        # (start, end): the reference gives no edge in between
        self.up = self.dn = False
        self.reset_end = None
        self.delay = params.div_delay_s

        # divider state
        start = self.t if div_first is None else float(div_first) - self.delay
        f0 = float(self.tuning.hz(self.band, vctrl))
        self.phase = params.div_phase + f0 * (self.t - start)
        if not enabled:
            self.phase = params.div_phase
            self.last_boundary = params.div_phase
            self.boundary = None
            self.pending_div = None
        elif self.phase >= params.div_phase:
            self.last_boundary = params.div_phase
            self.boundary = None
            self.pending_div = start + self.delay
        else:
            self.last_boundary = None
            self.boundary = params.div_phase
            self.pending_div = None

    @property
    def vctrl(self):
        return float(self.x[2])

    @property
    def cpout(self):
        return float(self.x[1])

    def next_ref(self):
        t = self.ref_first + self.ref_count * self.ref_period
        if self.ref_gap is not None and self.ref_gap[0] <= t < self.ref_gap[1]:
            t += np.ceil((self.ref_gap[1] - t) / self.ref_period) * self.ref_period
        return t

    def pump_current(self):
        if self.preset:
            return 0.0
        pump = self.params.pump
        v = self.x[1]
        current = -np.interp(v, pump.volts, pump.i_bleed_a)
        if self.up:
            current += np.interp(v, pump.volts, pump.i_up_a)
        if self.dn:
            current -= np.interp(v, pump.volts, pump.i_dn_a)
        return float(current)

    def _phase_gain(self, current, h):
        """Oscillator cycles over the next h seconds at constant pump current."""
        if not self.enabled or h <= 0:
            return 0.0
        times = 0.5 * h * (GAUSS_X + 1)
        states = self.filter.at(self.x, current, self.preset, times)
        return 0.5 * h * float(GAUSS_W @ self.tuning.hz(self.band, states[:, 2]))

    def _crossing(self, current, h, target):
        """Time within h at which the phase reaches target, or None."""
        if not self.enabled or target is None or self._phase_gain(current, h) < target - self.phase:
            return None
        need = target - self.phase
        tau = h * need / max(self._phase_gain(current, h), 1e-30)
        for _ in range(8):
            state = self.filter.at(self.x, current, self.preset, tau)[0]
            slope = float(self.tuning.hz(self.band, state[2]))
            step = (self._phase_gain(current, tau) - need) / slope
            tau = min(max(tau - step, 0.0), h)
            if abs(step) < 1e-16:
                break
        return tau

    def _run(self, t_end, first_only):
        events = []
        while True:
            if self.boundary is None and self.pending_div is None:
                if not 1 <= self.ratio <= 31:
                    raise LoopError(f"ratio {self.ratio} is not a divider setting")
                self.boundary = self.last_boundary + int(self.ratio)

            candidates = [self.next_ref()]
            if self.pending_div is not None:
                candidates.append(self.pending_div)
            if self.reset_end is not None:
                candidates.append(self.reset_end)
            t_edge = min(candidates)
            t_next = min(t_end, t_edge)
            current = self.pump_current()

            # The crossing is searched up to the next edge whatever t_end is,
            # so that advance(next_event()) repeats the trial bit for bit.
            # A div edge found a rounding step early would otherwise pass
            # inside this call and start its cycle on the old ratio.
            if self.pending_div is None and self.boundary is not None:
                tau = self._crossing(current, t_edge - self.t, self.boundary)
                if tau is not None and self.t + tau <= t_next:
                    self.pending_div = self.t + tau + self.delay
                    self.last_boundary, self.boundary = self.boundary, None
                    t_next = min(t_next, self.pending_div)

            h = t_next - self.t
            if h < 0:
                raise LoopError(f"time runs back from {self.t} to {t_next}")
            self.phase += self._phase_gain(current, h)
            self.x = self.filter.at(self.x, current, self.preset, h)[0]
            self.t = t_next

            # edges at this instant
            if self.reset_end is not None and self.t >= self.reset_end:
                self.up = self.dn = False
                self.reset_end = None
            if self.t >= self.next_ref():
                self.ref_count = int(round((self.t - self.ref_first) / self.ref_period)) + 1
                events.append(("ref", self.t))
                if not self.preset and self.reset_end is None:
                    self.up = True
            if self.pending_div is not None and self.t >= self.pending_div:
                self.pending_div = None
                events.append(("div", self.t))
                if not self.preset and self.reset_end is None:
                    self.dn = True
            if self.preset:
                self.up = self.dn = False
                self.reset_end = None
            elif self.up and self.dn and self.reset_end is None:
                self.reset_end = self.t + self.params.pump.reset_s

            if self.t >= t_end or (first_only and events):
                return events

    def advance(self, t_end):
        if t_end < self.t:
            raise LoopError(f"cannot advance from {self.t} back to {t_end}")
        return self._run(float(t_end), False)

    def next_event(self):
        trial = copy.copy(self)
        trial.x = self.x.copy()
        horizon = self.t + 1000 * self.ref_period
        events = trial._run(horizon, True)
        if not events:
            raise LoopError("no edge within 1000 reference periods")
        return events[0][1]


# PHASE STEP
# div edge k starts the cycle of ratios[k]; ratios may be a list or (n, f)
# for the MASH 1-1 sequence. The loop starts settled at vctrl, or from the
# three filter nodes when vctrl holds three voltages; preset is released 1 ns
# before the first reference edge and the first div edge lags it by lag_s.
def phase_step_response(params, band, vctrl, lag_s, ratios, cycles):
    count = cycles + 2
    if isinstance(ratios, tuple) and len(ratios) == 2:
        ratios = mash.ratios(ratios[0], ratios[1], count)
    ratios = list(ratios)
    if len(ratios) < cycles + 1:
        raise LoopError(f"{len(ratios)} ratios for {cycles} cycles")
    ref_first = REF_FIRST
    loop = Loop(params, band, vctrl, t=ref_first - 1e-9, ref_first=ref_first, div_first=ref_first + lag_s,
                ratio=ratios[0])
    ref_edges, div_edges, vctrl_at_ref = [], [], []
    while len(ref_edges) < cycles + 1 or len(div_edges) < cycles + 1:
        target = loop.next_event()
        events = loop.advance(target)
        if not events or any(time != target for _, time in events):
            raise LoopError(f"the loop missed its predicted edge at {target}")
        for kind, time in events:
            if kind == "ref":
                ref_edges.append(time)
                vctrl_at_ref.append(loop.vctrl)
            else:
                div_edges.append(time)
                loop.ratio = ratios[len(div_edges) - 1]
        if loop.t > ref_first + (cycles + 50) * loop.ref_period:
            raise LoopError("the loop lost its div edges")
    ref_edges = np.array(ref_edges[:cycles + 1])
    div_edges = np.array(div_edges[:cycles + 1])
    return {"ref_edges": ref_edges, "div_edges": div_edges, "lag_s": div_edges - ref_edges,
            "vctrl": np.array(vctrl_at_ref[:cycles + 1]), "ratios": np.array(ratios[:cycles + 1])}

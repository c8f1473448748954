#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

TARGETS_HZ = (0.8e9, 1.0e9, 1.2e9)
CENTRE_HZ = 1.0e9
WINDOW = (0.5, 1.2)
PRESET_SHARE = 0.85 / 1.8
EXTREMES = ((-40.0, 1.71), (-40.0, 1.89), (125.0, 1.71), (125.0, 1.89))
NOMINAL = (27.0, 1.8)
BANDS = 32


class BenchError(Exception):
    pass


# NGSPICE
def run_deck(folder, name, text, minutes=20):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran over {minutes} minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    fatal = [line for line in output.splitlines()
             if re.search(r"(?i)^\s*(error|fatal)\b|simulation interrupted|timestep too small", line)
             and not re.search(r"(?i)measure", line)]
    if done.returncode != 0 or fatal:
        raise BenchError(f"{name}: ngspice failed ({fatal[:2] or done.returncode}); see {log}")
    return output


def condition_header(text, temp, vdd):
    """The corner's header with its temperature and supply replaced."""
    text, temps = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp:g}", text)
    text, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise BenchError("the corner header must hold exactly one .temp line and one .param vdd line")
    return text


# OSCILLATOR POINTS
# The ring carries the vco bench's loads: the prescaler with its converters on stage 1
# and a converter on each of stages 2 and 3.
def oscillator_deck(header, netlist, vdd, points):
    """One run for each (band, vctrl, step, end) point, the band bits and vctrl altered between runs."""
    runs = []
    for index, (band, vctrl, step, end) in enumerate(points):
        bits = "\n".join(f"alter vb{bit} = {vdd if band >> bit & 1 else 0:g}" for bit in range(5))
        runs.append(f"""{bits}
alter vvc = {vctrl}
tran {step} {end} 0 {step}
let tstart = -1
let tstop = -1
meas tran tstart when v(p1)=v(n1) rise=3
meas tran tstop when v(p1)=v(n1) rise=6
if (tstart > 0) & (tstop > tstart)
  let fhz = 3/(tstop - tstart)
else
  let fhz = 0
end
echo "point {index} = $&fhz"
destroy all""")
    sources = "\n".join(f"vb{bit} b{bit}s 0 0\nrb{bit} b{bit}s b{bit} 2k" for bit in range(5))
    runs = "\n".join(runs)
    return f"""oscillator drift
{header}
.include {netlist}
vvco vdd 0 {{vdd}}
vload vddl 0 {{vdd}}
ven ens 0 {{vdd}}
ren ens en 1k
vpreset presets 0 0
rpreset presets preset 2k
vvc vcs 0 0.85
rvc vcs vctrl 13.7k
cvc vctrl 0 2p
{sources}
xbias vdd 0 en ib_vco ib_cp ib_cml bias_beta
xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xv2i vdd 0 en vctrl ib_vco iosc preset vco_v2i
xring vdd 0 iosc p1 n1 p2 n2 p3 n3 vco_ring
xband vdd 0 b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 vco_band
xprescaler vddl 0 ib_cml p1 n1 0 0 op on mop mon cml_div23
xclock2 vddl 0 op on clk2 cml2cmos
xdivout vddl 0 mop mon div cml2cmos_dc
xbuffer vddl 0 p2 n2 clk_pll cml2cmos
xdummy vddl 0 p3 n3 dummy_out cml2cmos
cclk2 clk2 0 5f
cdiv div 0 5f
cpll clk_pll 0 5f
cdummy dummy_out 0 5f
.ic v(p1)={{vdd}} v(n1)=0.5
.control
set num_threads=1
* Plain Newton never finds the operating point here, so every run goes straight to gmin stepping.
option method=trap noopiter klu
save p1 n1
{runs}
quit
.endc
.end
"""


def slowest_hz(band, vctrl):
    """A floor under the band's frequency at every extreme."""
    return 0.45e9 * 1.028 ** band * (1 + 0.25 * (vctrl - 0.85))


def timing(band, vctrl, estimate_hz=None):
    """Time step and end of one run, on the step grid.

    With an estimate, about 50 steps a cycle at 15 % above it, to 7 periods at 15 % below it (rise 6 comes
    at 5.6 periods). Without one, 50 steps a cycle at twice the slowest frequency, to 8 slowest periods.
    """
    if estimate_hz:
        fastest, slowest, periods = 1.15 * estimate_hz, estimate_hz / 1.15, 7
    else:
        fastest, slowest, periods = 2 * slowest_hz(band, vctrl), slowest_hz(band, vctrl), 8
    step_ps = math.floor(1e12 / (52 * fastest))
    count = math.ceil(periods / slowest / (step_ps * 1e-12))
    return f"{step_ps}p", f"{step_ps * count}p"


def retry_timing(band, vctrl):
    """The fixed 10 ps steps to 8 slowest periods, on the 0.1 ns grid."""
    return "10p", f"{math.ceil(8 / slowest_hz(band, vctrl) / 1e-10) / 10:.1f}n"


class Corner:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.cache = {}
        self.wishes = {}
        self.decks = 0

    def expect(self, condition, band, volts):
        """Points to run along with the next one asked for at this condition, to save ngspice starts."""
        self.wishes.setdefault(condition, set()).update((band, vctrl) for vctrl in volts)

    def frequencies(self, condition, band, volts):
        wanted = [(band, vctrl) for vctrl in volts if (condition, band, vctrl) not in self.cache]
        if wanted:
            extra = sorted(point for point in self.wishes.pop(condition, set())
                           if (condition, *point) not in self.cache and point not in wanted)
            self.run(condition, wanted + extra)
        found = [self.cache[(condition, band, vctrl)] for vctrl in volts]
        for vctrl, value in zip(volts, found):
            if value <= 0:
                raise BenchError(f"band {band} does not start at {describe(condition)}, vctrl {vctrl:g} V")
        return found

    def estimate_hz(self, condition, band, vctrl):
        """From bands 0 and 31 at the preset, when both have run at this condition."""
        ends = [self.cache.get((condition, end, preset_v(condition)), 0) for end in (0, BANDS - 1)]
        if min(ends) <= 0:
            return None
        share = band / (BANDS - 1)
        return ends[0] ** (1 - share) * ends[1] ** share * math.exp(0.25 * (vctrl - preset_v(condition)))

    def run(self, condition, points):
        """A point that has not reached rise 6 runs once more with the fixed 10 ps timing."""
        timed = [(band, vctrl, *timing(band, vctrl, self.estimate_hz(condition, band, vctrl))) for band, vctrl in points]
        values = dict(zip(points, self.run_deck(condition, timed)))
        again = [point for point in points if values[point] <= 0]
        if again:
            values.update(zip(again, self.run_deck(condition, [(*point, *retry_timing(*point)) for point in again])))
        for (band, vctrl), value in values.items():
            self.cache[(condition, band, vctrl)] = value

    def run_deck(self, condition, timed):
        temp, vdd = condition
        self.decks += 1
        name = f"osc_t{temp:g}_v{vdd:g}_{self.decks}".replace(".", "p").replace("-", "m")
        text = run_deck(self.folder, name, oscillator_deck(condition_header(self.header, temp, vdd), self.netlist, vdd, timed))
        values = []
        for index in range(len(timed)):
            found = re.findall(rf"(?m)^point {index} = (\S+)\s*$", text)
            if len(found) != 1:
                raise BenchError(f"{name}: no frequency for point {index}")
            value = float(found[0])
            values.append(value if math.isfinite(value) and value > 0 else 0.0)
        return values

    def preset_hz(self, condition, band):
        return self.frequencies(condition, band, [preset_v(condition)])[0]

    def choose_band(self, condition, target):
        """Band whose preset frequency lies nearest the target, as the final count of the search decides."""
        ends = (self.preset_hz(condition, 0), self.preset_hz(condition, BANDS - 1))
        band = self.guess_band(condition, target, ends)
        for _ in range(BANDS):
            here = self.preset_hz(condition, band)
            if here < target and band < BANDS - 1 and self.preset_hz(condition, band + 1) < target:
                band += 1
            elif here > target and band > 0 and self.preset_hz(condition, band - 1) > target:
                band -= 1
            else:
                break
        near = [b for b in (band - 1, band, band + 1) if 0 <= b < BANDS]
        return min(near, key=lambda b: abs(self.preset_hz(condition, b) - target))

    def guess_band(self, condition, target, ends):
        """Log-linear between the nearest bands already run at the preset on either side of the target."""
        known = {0: ends[0], BANDS - 1: ends[1]}
        known.update({band: value for (where, band, vctrl), value in self.cache.items()
                      if where == condition and vctrl == preset_v(condition) and value > 0})
        below = [band for band, value in known.items() if value <= target]
        above = [band for band, value in known.items() if value > target and (not below or band > max(below))]
        if not below or not above:
            return 0 if not below else BANDS - 1
        low, high = max(below), min(above)
        share = math.log(target / known[low]) / math.log(known[high] / known[low])
        return min(BANDS - 1, max(0, round(low + share * (high - low))))

    def control_voltage(self, condition, band, target):
        """vctrl that brings the band to the target, from the preset and the window end on the target's side,
        extrapolated past the window."""
        centre = preset_v(condition)
        goal = math.log(target)
        middle = math.log(self.preset_hz(condition, band))
        side = WINDOW[0] if goal <= middle else WINDOW[1]
        end = math.log(self.frequencies(condition, band, [side])[0])
        (v1, l1), (v2, l2) = ((side, end), (centre, middle)) if side < centre else ((centre, middle), (side, end))
        if not l1 < l2:
            raise BenchError(f"band {band} does not tune upward at {condition[0]:g} C, {condition[1]:g} V")
        return v1 + (goal - l1) * (v2 - v1) / (l2 - l1)


def preset_v(condition):
    """The preset divider holds vctrl at a fixed share of the supply, as the V-to-I centre does."""
    return round(PRESET_SHARE * condition[1], 4)


def describe(condition):
    return f"{condition[0]:g} C {condition[1]:g} V"


def measure(folder, header, netlist):
    corner = Corner(folder, header, netlist)

    # BANDS CHOSEN AT EACH EXTREME
    # Bands 0 and 31 run first, then one guess for each target in one deck, then the guess from those and
    # its neighbours in another, so that the search itself seldom starts ngspice.
    chosen = {}
    for condition in [*EXTREMES, NOMINAL]:
        targets = TARGETS_HZ if condition in EXTREMES else (CENTRE_HZ,)
        centre = preset_v(condition)
        corner.expect(condition, BANDS - 1, [centre])
        ends = (corner.preset_hz(condition, 0), corner.preset_hz(condition, BANDS - 1))
        for target in targets:
            corner.expect(condition, corner.guess_band(condition, target, ends), [centre])
        corner.preset_hz(condition, corner.guess_band(condition, targets[0], ends))
        for target in targets:
            guess = corner.guess_band(condition, target, ends)
            for band in range(max(0, guess - 1), min(BANDS, guess + 2)):
                corner.expect(condition, band, [centre])
        chosen[condition] = {target: corner.choose_band(condition, target) for target in targets}

    # TARGET AT THE OTHER EXTREMES
    # Each extreme's presets of the chosen bands run first, then the window ends that the targets need.
    cases = [(start, end, target) for start in EXTREMES for end in EXTREMES if end != start for target in TARGETS_HZ]
    for start, end, target in cases:
        corner.expect(end, chosen[start][target], [preset_v(end)])
    for condition in EXTREMES:
        corner.expect(condition, chosen[NOMINAL][CENTRE_HZ], [preset_v(condition)])
    for start, end, target in cases:
        corner.preset_hz(end, chosen[start][target])
    for start, end, target in cases:
        band = chosen[start][target]
        side = WINDOW[0] if target <= corner.preset_hz(end, band) else WINDOW[1]
        corner.expect(end, band, [side])
    results = []
    for start, end, target in cases:
        band = chosen[start][target]
        vctrl = corner.control_voltage(end, band, target)
        results.append(((start, end, target), band, vctrl, 1e3 * min(vctrl - WINDOW[0], WINDOW[1] - vctrl)))

    # CENTRE DRIFT
    band = chosen[NOMINAL][CENTRE_HZ]
    drifts = [100 * (corner.preset_hz(condition, band) / corner.preset_hz(NOMINAL, band) - 1) for condition in EXTREMES]
    return chosen, results, drifts


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
    except (KeyError, OSError) as error:
        print(f"vco_drift: no corner to run ({error})", file=sys.stderr)
        return 2
    try:
        chosen, results, drifts = measure(folder, header, netlist)
    except BenchError as error:
        print(f"vco_drift: {error}", file=sys.stderr)
        return 1

    for condition, bands in chosen.items():
        print(f"drift: at {describe(condition)} the search picks "
              + ", ".join(f"band {band} for {target / 1e9:g} GHz" for target, band in bands.items()))
    for (start, end, target), band, vctrl, margin in results:
        print(f"drift: {target / 1e9:g} GHz, band {band} from {describe(start)}, at {describe(end)} "
              f"needs vctrl {vctrl:.3f} V, margin {margin:.0f} mV")
    for target in TARGETS_HZ:
        least = min(margin for (_, _, aim), _, _, margin in results if aim == target)
        label = f"{target / 1e9:.1f}".replace(".", "p")
        print(f"margin_{label}ghz_mv = {least:.1f}")
    print(f"margin_mv = {min(result[3] for result in results):.1f}")
    print(f"centre_drift_pct = {max(drifts, key=abs):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

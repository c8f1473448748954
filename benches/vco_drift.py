#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

TARGETS_HZ = (0.8e9, 1.0e9, 1.2e9)
CENTRE_HZ = 1.0e9
WINDOW = (0.5, 1.2)
PRESET_SHARE = 0.85 / 1.8
EXTREMES = ((-40.0, 1.71), (-40.0, 1.89), (125.0, 1.71), (125.0, 1.89))
NOMINAL = (27.0, 1.8)
BANDS = 32
WORKERS = 2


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


# OSCILLATOR AT ONE BAND
# The ring carries the vco bench's loads: the prescaler with its converters on stage 1
# and a converter on each of stages 2 and 3.
def oscillator_deck(header, netlist, band, volts):
    bits = "\n".join(f"vb{bit} b{bit}s 0 {'{vdd}' if band >> bit & 1 else 0}\nrb{bit} b{bit}s b{bit} 2k"
                     for bit in range(5))
    points = "\n".join(f"""alter vvc = {vctrl}
tran 10p {run_end(band, vctrl)} 0 10p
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
destroy all""" for index, vctrl in enumerate(volts))
    return f"""oscillator drift, band {band}
{header}
.include {netlist}
.options method=trap
vvco vdd 0 {{vdd}}
vload vddl 0 {{vdd}}
ven ens 0 {{vdd}}
ren ens en 1k
vpreset presets 0 0
rpreset presets preset 2k
vvc vcs 0 0.85
rvc vcs vctrl 13.7k
cvc vctrl 0 2p
{bits}
xbias vdd 0 en ib_vco ib_cp ib_cml bias_beta
xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xv2i vdd 0 en vctrl ib_vco iosc preset vco_v2i
xring vdd 0 iosc p1 n1 p2 n2 p3 n3 vco_ring
xband vdd 0 b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 vco_band
xprescaler vddl 0 ib_cml p1 n1 0 0 op on mop mon cml_div23
xclock2 vddl 0 op on clk2 cml2cmos
xdivout vddl 0 mop mon div cml2cmos
xbuffer vddl 0 p2 n2 clk_pll cml2cmos
xdummy vddl 0 p3 n3 dummy_out cml2cmos
cclk2 clk2 0 5f
cdiv div 0 5f
cpll clk_pll 0 5f
cdummy dummy_out 0 5f
.ic v(p1)={{vdd}} v(n1)=0.5
.control
set num_threads=1
{points}
quit
.endc
.end
"""


def run_end(band, vctrl):
    """About 8 periods of a band at the slowest extreme, on the 0.1 ns grid."""
    slowest = 0.45e9 * 1.028 ** band * (1 + 0.25 * (vctrl - 0.85))
    return f"{math.ceil(8 / slowest / 1e-10) / 10:.1f}n"


class Corner:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.cache = {}

    def frequencies(self, condition, band, volts):
        wanted = [vctrl for vctrl in volts if (condition, band, vctrl) not in self.cache]
        if wanted:
            temp, vdd = condition
            name = f"osc_t{temp:g}_v{vdd:g}_b{band}_" + "_".join(f"{v:g}" for v in wanted)
            text = run_deck(self.folder, name.replace(".", "p").replace("-", "m"),
                            oscillator_deck(condition_header(self.header, temp, vdd), self.netlist, band, wanted))
            for index, vctrl in enumerate(wanted):
                found = re.findall(rf"(?m)^point {index} = (\S+)\s*$", text)
                if len(found) != 1:
                    raise BenchError(f"{name}: no frequency for point {index}")
                value = float(found[0])
                if not math.isfinite(value) or value <= 0:
                    raise BenchError(f"band {band} does not start at {temp:g} C, {vdd:g} V, vctrl {vctrl:g} V")
                self.cache[(condition, band, vctrl)] = value
        return [self.cache[(condition, band, vctrl)] for vctrl in volts]

    def preset_hz(self, condition, band):
        return self.frequencies(condition, band, [preset_v(condition)])[0]

    def choose_band(self, condition, target):
        """Band whose preset frequency lies nearest the target, as the final count of the search decides."""
        ends = (self.preset_hz(condition, 0), self.preset_hz(condition, BANDS - 1))
        step = (1 / ends[0] - 1 / ends[1]) / (BANDS - 1)
        band = min(BANDS - 1, max(0, round((1 / ends[0] - 1 / target) / step)))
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

    def control_voltage(self, condition, band, target):
        """vctrl that brings the band to the target, from its three points, extrapolated past the window."""
        volts = [WINDOW[0], preset_v(condition), WINDOW[1]]
        logs = [math.log(f) for f in self.frequencies(condition, band, volts)]
        if not logs[0] < logs[1] < logs[2]:
            raise BenchError(f"band {band} does not tune upward at {condition[0]:g} C, {condition[1]:g} V")
        goal = math.log(target)
        lower = goal <= logs[1]
        (v1, l1), (v2, l2) = ((volts[0], logs[0]), (volts[1], logs[1])) if lower else ((volts[1], logs[1]), (volts[2], logs[2]))
        return v1 + (goal - l1) * (v2 - v1) / (l2 - l1)


def preset_v(condition):
    """The preset divider holds vctrl at a fixed share of the supply, as the V-to-I centre does."""
    return round(PRESET_SHARE * condition[1], 4)


def describe(condition):
    return f"{condition[0]:g} C {condition[1]:g} V"


def measure(folder, header, netlist):
    corner = Corner(folder, header, netlist)

    # BANDS CHOSEN AT EACH EXTREME
    def search(condition):
        targets = TARGETS_HZ if condition in EXTREMES else (CENTRE_HZ,)
        return condition, {target: corner.choose_band(condition, target) for target in targets}
    with ThreadPoolExecutor(WORKERS) as pool:
        chosen = dict(pool.map(search, [*EXTREMES, NOMINAL]))

    # TARGET AT THE OTHER EXTREMES
    cases = [(start, end, target) for start in EXTREMES for end in EXTREMES if end != start for target in TARGETS_HZ]

    needed = sorted({(end, chosen[start][target]) for start, end, target in cases})
    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(lambda item: corner.frequencies(item[0], item[1], [WINDOW[0], preset_v(item[0]), WINDOW[1]]), needed))
    results = []
    for start, end, target in cases:
        band = chosen[start][target]
        vctrl = corner.control_voltage(end, band, target)
        results.append(((start, end, target), band, vctrl, 1e3 * min(vctrl - WINDOW[0], WINDOW[1] - vctrl)))

    # CENTRE DRIFT
    def drift(condition):
        band = chosen[NOMINAL][CENTRE_HZ]
        return 100 * (corner.preset_hz(condition, band) / corner.preset_hz(NOMINAL, band) - 1)
    with ThreadPoolExecutor(WORKERS) as pool:
        drifts = list(pool.map(drift, EXTREMES))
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

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from logic import (EDGE_CASES, RESET_TESTBENCH, RTL, BenchError, read_reset,  # noqa: E402
                   read_results, run_cocotb)
from logic_loop import fraction_code  # noqa: E402


def tool(name):
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} not found on PATH")
    return found


def reset_run(tmp_path, sources):
    program = tmp_path / "reset_tb.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(program), str(RESET_TESTBENCH)]
                   + [str(path) for path in sources], check=True, capture_output=True)
    done = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


# RESET TEST
# Every look checks 47 output bits: prdata, pready, en, band, preset, sel_pll, ratio, locked and irq.
LOOKS = 17


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    assert len(found) == 1, text
    return int(found[0])


def broken_copy(tmp_path, line, replacement):
    source = (ROOT / "rtl" / "pll_ctrl.sv").read_text()
    assert source.count(line) == 1
    broken = tmp_path / "pll_ctrl.sv"
    broken.write_text(source.replace(line, replacement))
    return [broken] + RTL[1:]


def test_reset_leaves_every_bit_at_its_reset_level(tmp_path):
    text = reset_run(tmp_path, RTL)
    assert read_reset(text) == 0
    assert figure(text, "reset_unknown") == 0
    assert figure(text, "reset_mismatch") == 0
    assert figure(text, "reset_bits") == LOOKS * 47


def test_reset_test_counts_a_flop_without_reset(tmp_path):
    text = reset_run(tmp_path, broken_copy(tmp_path, "            locked_q <= 1'b0;\n", ""))
    # locked at each of the six looks in the first reset, and once more in STATUS
    assert read_reset(text) == 7
    assert figure(text, "reset_unknown") == 7


def test_reset_test_compares_ctrl(tmp_path):
    text = reset_run(tmp_path, broken_copy(tmp_path, "auto_return   <= 1'b1;", "auto_return   <= 1'b0;"))
    # CTRL is read in the first reset, 20 cycles after it and in the second
    # reset, and auto_return acts only at a loss of lock
    assert read_reset(text) == 3
    assert figure(text, "reset_mismatch") == 3
    assert text.count("CTRL.auto_return: read 0, expected 1") == 3


def test_reset_test_compares_loop(tmp_path):
    text = reset_run(tmp_path, broken_copy(tmp_path, "reach         <= 8'd16;", "reach         <= 8'd32;"))
    # two bits in each of the three reads of LOOP
    assert read_reset(text) == 6
    assert text.count("LOOP.reach: read 00100000, expected 00010000") == 3


def test_reset_test_compares_band(tmp_path):
    text = reset_run(tmp_path, broken_copy(tmp_path, "band_q       <= 5'd16;", "band_q       <= 5'd17;"))
    # band on the pins at the 16 looks outside the search, and STATUS.band in three reads
    assert read_reset(text) == 19
    assert figure(text, "reset_mismatch") == 19
    assert text.count("STATUS.band: read 10001, expected 10000") == 3


def test_reset_test_counts_an_unknown_irq(tmp_path):
    text = reset_run(tmp_path, broken_copy(tmp_path, "\n            ref_missing <= 1'b0;\n", "\n"))
    # irq at all 17 looks, while preset stays high through preset_q and the
    # reference domain takes the unknown flag as false
    assert read_reset(text) == 17
    assert figure(text, "reset_unknown") == 17
    assert text.count("irq: read x, expected 0") == 17


def test_reset_reader_rejects_bad_output():
    assert read_reset("reset_bits = 799\nreset_x = 3\n") == 3
    for text in ["", "reset_bits = 799\n", "reset_x = 0\n", "reset_bits = 0\nreset_x = 0\n",
                 "reset_bits = 799\nreset_x = x\n", "reset_bits = 799\nreset_x = 0\nreset_x = 0\n"]:
        with pytest.raises(BenchError):
            read_reset(text)


# SLIP DETECTOR
def test_slip_detector_tells_wander_from_slip(tmp_path):
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    outcome = run_cocotb("pll_ctrl_edges", "test_edges", tmp_path, {})
    assert sorted(outcome) == sorted(EDGE_CASES)
    failed = {name: message for name, (passed, message) in outcome.items() if not passed}
    assert not failed, failed


# RESULTS READER
def test_results_reader(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="t">'
                    '<testcase name="first" classname="m"/>'
                    '<testcase name="second" classname="m"><failure message="band 3, expected 4"/></testcase>'
                    '<testcase name="third" classname="m"><skipped/></testcase>'
                    '</testsuite></testsuites>')
    assert read_results(path) == {"first": (True, ""), "second": (False, "band 3, expected 4"),
                                  "third": (False, "skipped")}


def test_results_reader_rejects_missing_or_garbled(tmp_path):
    with pytest.raises(BenchError):
        read_results(tmp_path / "absent.xml")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text('<testsuites><testsuite><testcase name="first"')
    with pytest.raises(BenchError):
        read_results(garbled)


# LOCK-TIME RUNNER
def test_fraction_argument():
    assert fraction_code("0.1") == 6554
    assert fraction_code("0x1999") == 0x1999
    assert fraction_code("0") == 0
    for text in ["1.0", "-0.1", "0x10000", "tenth"]:
        with pytest.raises(Exception):
            fraction_code(text)


# CO-SIMULATION SHELL
COSIM_DECK = """pll_ctrl_cosim through d_cosim
vref ref 0 pulse(0 1.8 10n 50p 50p 4.95n 10n)
vdiv div 0 pulse(0 1.8 {lag} 50p 50p 1.95n 10n)
vrst rst_n 0 pwl(0 0 20n 0 20.05n 1.8)
abridge [ref div rst_n] [ref_d div_d rst_d] bridge_in
.model bridge_in adc_bridge (in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
actl [ref_d div_d rst_d] [r3 r2 r1 r0 preset sel locked slip] control
.model control d_cosim simulation="ivlng" delay=300p
+ sim_args=["{vvp}" "+n=10" "+f=0" "+band=12" "+record+ratio.txt"]
aout [r3 r2 r1 r0 preset sel locked slip] [a3 a2 a1 a0 apreset asel alocked aslip] bridge_out
.model bridge_out dac_bridge (out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=50p t_fall=50p)
.control
set num_threads=1
tran 1n 4u
meas tran preset_v find v(apreset) at=100n
meas tran lock_s when v(alocked)=0.9 rise=1
meas tran sel_v find v(asel) at=3.9u
meas tran slip_v find v(aslip) at=3.9u
meas tran r3_v find v(a3) at=3.9u
meas tran r2_v find v(a2) at=3.9u
meas tran r1_v find v(a1) at=3.9u
meas tran r0_v find v(a0) at=3.9u
.endc
.end
"""


def test_cosim_shell_starts_acquiring(tmp_path):
    vvp = tmp_path / "pll_ctrl_cosim.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(vvp), str(ROOT / "rtl" / "pll_ctrl_cosim.sv")]
                   + [str(path) for path in RTL], check=True, capture_output=True)
    deck = tmp_path / "cosim.sp"
    deck.write_text(COSIM_DECK.format(lag="13n", vvp=vvp))
    done = subprocess.run([tool("ngspice"), "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log

    def measure(name):
        found = re.findall(rf"^{name}\s+=\s+(\S+)", log, re.M)
        assert len(found) == 1, f"{name} not measured\n{log}"
        return float(found[0])

    # preset released at once, lock after four clean windows, ratio 10 on the pins
    assert measure("preset_v") < 0.1
    assert 2.5e-6 < measure("lock_s") < 2.8e-6
    assert measure("sel_v") > 1.7
    assert measure("slip_v") < 0.1
    bits = [measure(f"r{bit}_v") > 0.9 for bit in (3, 2, 1, 0)]
    assert bits == [True, False, True, False]
    lines = (tmp_path / "ratio.txt").read_text().split()
    assert lines[1] == "8" and set(lines[3::2]) == {"10"}


# BAND EXPECTATION
def test_expected_bands_follow_the_search():
    from types import SimpleNamespace

    import numpy as np

    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    from harness import expected_bands

    volts = np.array([0.5, 0.85, 1.2])
    centres = [0.90e9 * 1.02 ** band for band in range(32)]
    params = SimpleNamespace(volts=volts, pump=SimpleNamespace(preset_v=0.85),
                             tuning_hz={band: np.array([0.9, 1.0, 1.1]) * hz for band, hz in enumerate(centres)})
    # nearest below, and the band 1.3% above that a 64-cycle count can keep
    assert expected_bands(params, centres[5] * 1.007) == [5, 6]
    # nearest above, and the one after it is 1/64 away or more
    assert expected_bands(params, centres[6] / 1.004) == [6]
    assert expected_bands(params, centres[0] * 0.95) == [0]


def synthetic_params(path):
    """Loop parameters of round values: 32 bands 0.775 to 1.3 GHz, KVCO/f 0.25 per volt."""
    import numpy as np

    from model.blocks import FilterValues, LoopParams, PumpFigures

    volts = np.linspace(0.3, 1.4, 12)
    tuning = {band: 0.775e9 * (1.30 / 0.775) ** (band / 31) * (1 + 0.25 * (volts - 0.85)) for band in range(32)}
    pump = PumpFigures(volts, np.full(12, 50e-6), np.full(12, 50e-6), np.full(12, 10e-6), 0.6e-9, 0.85)
    filt = FilterValues(14e3, 58e-12, 2e-12, 20e3, 0.4e-12, r_preset=2e3)
    LoopParams("tt", 100e6, volts, tuning, pump, filt, 0.8e-9).to_json(path)


def test_lock_time_runner(tmp_path):
    params = tmp_path / "params.json"
    synthetic_params(params)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic_loop.py"), "--params", str(params),
                           "--n", "10", "--f", "0", "--folder", str(tmp_path)],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    lock_us = float(re.search(r"^lock_time_us = (\S+)$", done.stdout, re.M)[1])
    # bias, CLEAR, search and four windows take 13.5 us; acquisition adds a window or two
    assert 13.5 < lock_us < 15.5
    assert re.search(r"^locked = 1$", done.stdout, re.M)


def test_lock_time_runner_fails_without_parameters(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "fref_hz": ')
    for path in (tmp_path / "absent.json", garbled):
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic_loop.py"), "--params", str(path),
                               "--n", "10", "--folder", str(tmp_path)], capture_output=True, text=True, timeout=300)
        assert done.returncode != 0
        assert "lock_time_us" not in done.stdout


# SWITCH BENCH SHELL
def test_switch_shell_order(tmp_path):
    program = tmp_path / "switch_shell.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(program), str(ROOT / "tests" / "pll_ctrl_switch_cosim_tb.sv"),
                    str(ROOT / "rtl" / "pll_ctrl_switch_cosim.sv")] + [str(path) for path in RTL],
                   check=True, capture_output=True)
    done = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    changes = [(float(time), int(en), int(sel)) for time, en, sel in
               re.findall(r"^flags ([\d.]+) en=([01x]) sel=([01x])$", done.stdout, re.M)
               if "x" not in en + sel]
    en_falls = [time for (time, en, _), (_, last, _) in zip(changes[1:], changes) if last == 1 and en == 0]
    sel_falls = [time for (time, _, sel), (_, _, last) in zip(changes[1:], changes) if last == 1 and sel == 0]
    # power-up: en falls at the first falling reference edge after the release at 25 ns
    assert en_falls[0] == pytest.approx(27.0, abs=0.01)
    # the stopped clock and ten disables: en at the falling edge three cycles after each fall of sel_pll
    assert len(sel_falls) == 16
    assert len(en_falls) == 17
    for sel_fall, en_fall in zip(sel_falls[:11], en_falls[1:12]):
        assert en_fall - sel_fall == pytest.approx(35.0, abs=0.01)
    assert sel_falls[0] == pytest.approx(202.0, abs=0.1)
    # five resets in lock: sel_pll falls at once, en stays high for the 30 ns
    # and falls at the first falling reference edge after the release
    resets = [float(time) for time in re.findall(r"^pll_ctrl_switch_cosim reset in lock at ([\d.]+) ns$",
                                                    done.stdout, re.M)]
    assert resets == pytest.approx([1660.463, 1760.949, 1860.625, 1961.111, 2060.787], abs=0.001)
    assert sel_falls[11:] == pytest.approx(resets, abs=0.001)
    for reset, en_fall in zip(resets, en_falls[12:]):
        assert en_fall == pytest.approx(7.0 + 10.0 * math.ceil((reset + 30.0 - 7.0) / 10.0), abs=0.01)
    # a forced lock after power-up, one for each disable and one before each reset
    assert len(re.findall(r"^pll_ctrl_switch_cosim lock at", done.stdout, re.M)) == 1 + 10 + 5

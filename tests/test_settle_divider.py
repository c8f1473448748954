import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.lockmeas import count_errors, read_ratio_record

ROOT = Path(__file__).resolve().parents[1]


BENCH = """`timescale 1ps/1fs
module settle_divider_tb;
    logic vco = 1'b0, clk_ref = 1'b0, rst_n = 1'b1, control_rst_n = 1'b1;
    logic div, preset, sel_pll, locked, slip_seen;
    integer edges;
    real half;

    settle_divider dut (.vco(vco), .clk_ref(clk_ref), .rst_n(rst_n), .control_rst_n(control_rst_n), .div(div),
                        .preset(preset), .sel_pll(sel_pll), .locked(locked), .slip_seen(slip_seen));

    // the oscillator exactly at (N + F) times the reference, div 1.2 ns after ref
    initial half = 1.0e4 / (8.0 + 6554.0 / 65536.0) / 2.0;
    always #(half) vco = ~vco;
    initial #3000 forever #5000 clk_ref = ~clk_ref;

    initial begin
        edges = $fopen("edges.txt", "w");
        #10 rst_n = 1'b0;
        control_rst_n = 1'b0;
        #490 rst_n = 1'b1;
        #3500 control_rst_n = 1'b1;
        #3500000 $finish;
    end

    always @(posedge vco) $fdisplay(edges, "vco %.3f", $realtime);
    always @(posedge div) $fdisplay(edges, "div %.3f", $realtime);
    always @(posedge locked) $fdisplay(edges, "locked %.3f", $realtime);
    always @(posedge slip_seen) $fdisplay(edges, "slip %.3f", $realtime);
    always @(negedge preset) $fdisplay(edges, "release %.3f", $realtime);
endmodule
"""


# the chain's delay at tt, and one longer than an oscillator period
@pytest.fixture(scope="module", params=[860, 2560])
def run(tmp_path_factory, request):
    delay = request.param
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    folder = tmp_path_factory.mktemp("settle_divider")
    (folder / "tb.sv").write_text(BENCH)
    sources = ["benches/lock/settle_divider.sv", "rtl/pll_ctrl_cosim.sv", "rtl/pll_ctrl.sv", "rtl/pll_ctrl_edges.sv",
               "rtl/mash11.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", "tb.sv", *(str(ROOT / source) for source in sources)],
                   cwd=folder, check=True)
    subprocess.run(["vvp", "-n", "tb.vvp", "+n=8", "+f=6554", "+band=13", f"+delay={delay}", "+record+ratio.txt"],
                   cwd=folder, check=True, capture_output=True, timeout=120)
    times = {"vco": [], "div": [], "locked": [], "slip": [], "release": []}
    for line in (folder / "edges.txt").read_text().splitlines():
        kind, time = line.split()
        times[kind].append(float(time) * 1e-12)
    return {kind: np.array(found) for kind, found in times.items()}, read_ratio_record(folder / "ratio.txt"), delay


def test_periods_follow_the_record_across_crossings(run):
    times, (record_times, ratios), delay = run
    vco, div = times["vco"], times["div"]
    assert len(div) > 300

    # the record is written where the phase detector sees div
    assert np.allclose(record_times, div[:len(record_times)] + delay * 1e-12, rtol=0, atol=1e-14)
    assert set(ratios) == {7, 8, 9}

    # div rises on a vco edge, so count from just after it
    assert count_errors(vco, div + 1e-12, ratios) == 0


def test_record_is_the_cycle_that_starts_at_the_edge(run):
    times, (_, ratios), _ = run
    assert count_errors(times["vco"], times["div"][:len(ratios)] + 1e-12, np.roll(ratios, 1)) > 50


def test_control_starts_acquiring_and_locks(run):
    times, _, _ = run
    assert times["release"] == pytest.approx([4e-9])
    assert len(times["locked"]) == 1
    assert 2.5e-6 < times["locked"][0] < 2.8e-6
    assert len(times["slip"]) == 0

import shutil
import subprocess
from pathlib import Path

import pytest

from model import pump_code

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("band_search.sv", "serial_divider.sv")]
REFERENCE = 125e6
HALF_SPAN = 0.25

# the bench's band_search takes the pump code rule's constants
def bench_text():
    return (BENCH.replace("@UNIT@", repr(pump_code.UNIT_A)).replace("@GAIN@", repr(pump_code.GAIN_A))
            .replace("@DESIGN@", repr(pump_code.DESIGN_GAIN)))


# div_count advances by the curve's ratio f / (N fref) every ref_clk cycle, the same at every
# setting; the setting is overridden unless +scan is given
BENCH = """\
`timescale 1ns/1ps
module band_search_bench;
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [11:0] div_count;
  logic [24:0] search_frequency;
  logic [1:0]  vforce;
  logic [5:0]  setting;
  logic [6:0]  icp;
  logic        busy, done;
  logic [25:0] reach_low, reach_high;
  logic        missed;
  logic        icp_override_enable;
  logic        setting_override_enable;
  real         ratio [4];
  real         low, middle, high;
  real         phase = 0.0;
  integer      cycles = 0;

  band_search #(.UNIT(@UNIT@), .GAIN(@GAIN@), .DESIGN(@DESIGN@)) dut (
    .ref_clk, .rst_n, .start, .frequency({5'd25, 20'd0}),
    .setting_override_enable, .setting_override(6'd9),
    .icp_override_enable, .icp_override(7'd33),
    .frequency_loaded(1'b1), .div_count, .search_frequency, .vforce, .setting, .icp, .busy, .done,
    .reach_low, .reach_high, .missed);

  always #4 ref_clk = !ref_clk;
  assign div_count = 12'($rtoi($floor(phase)) % 4096);
  always @(posedge ref_clk) begin
    phase <= phase + ratio[vforce];
    if (busy) cycles <= cycles + 1;
  end

  initial begin
    if (!$value$plusargs("low=%f", low) || !$value$plusargs("middle=%f", middle)
        || !$value$plusargs("high=%f", high))
      $fatal(1, "missing +low=, +middle= or +high=");
    ratio[0] = middle;
    ratio[1] = low;
    ratio[2] = middle;
    ratio[3] = high;
    icp_override_enable = $test$plusargs("icp_override");
    setting_override_enable = !$test$plusargs("scan");
    #20 rst_n = 1'b1;
    @(posedge ref_clk) #1 start = 1'b1;
    @(posedge ref_clk) #1 start = 1'b0;
    fork
      begin @(posedge done); end
      begin #1000000; $fatal(1, "no done"); end
    join_any
    $display("icp %0d cycles %0d reach %0d %0d %0d", icp, cycles, reach_low, reach_high, missed);
    $finish;
  end
endmodule
"""


def run_search(tmp_path, low, middle, high, extra=()):
    """Printed figures of one search: icp, cycles, reach_low, reach_high, missed."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed")
    bench = tmp_path / "band_search_bench.sv"
    bench.write_text(bench_text())
    binary = tmp_path / "band_search_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "band_search_bench", "-o", str(binary), str(bench), *map(str, RTL)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary), f"+low={low}", f"+middle={middle}", f"+high={high}", *extra],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    words = [line.split() for line in run.stdout.splitlines() if line.startswith("icp ")]
    assert len(words) == 1 and len(words[0]) == 8, run.stdout
    return [int(words[0][k]) for k in (1, 3, 5, 6, 7)]


def search(tmp_path, low, middle, high, extra=()):
    return tuple(run_search(tmp_path, low, middle, high, extra)[:2])


def reach(tmp_path, low, high, extra=()):
    return tuple(run_search(tmp_path, low, (low + high) / 2.0, high, extra)[2:])


def code_for(ratio_per_half_span):
    """Pump code for a slope of the count ratio per half span (0.25 V)."""
    return pump_code.exact_code(REFERENCE * ratio_per_half_span / HALF_SPAN, 1.0)


def curve(linear, bend, offset):
    """Ratio at Vlo, Vmid, Vhi of r(u) = offset + linear u + bend u^2, and its slope where r = 1."""
    if bend == 0:
        position = (1.0 - offset) / linear
    else:
        root = (linear * linear + 4.0 * bend * (1.0 - offset)) ** 0.5
        position = (-linear + root) / (2.0 * bend)
    points = [offset - linear + bend, offset, offset + linear + bend]
    return points, linear + 2.0 * bend * position


@pytest.mark.parametrize("linear, bend, offset", [
    (0.08, -0.012, 1.05),   # flattening, lock point in the lower half
    (0.08, 0.012, 0.95),    # steepening, lock point in the upper half
    (0.08, -0.012, 0.94),   # flattening, lock point in the upper half
    (0.08, 0.012, 1.06),    # steepening, lock point in the lower half
])
def test_code_follows_the_slope_at_the_lock_point(tmp_path, linear, bend, offset):
    points, slope = curve(linear, bend, offset)
    code, _ = search(tmp_path, *points)
    chord = (points[2] - points[0]) / 2.0
    assert abs(code / code_for(slope) - 1.0) < 0.03
    assert abs(code / code_for(chord) - 1.0) > 0.12


def test_straight_curve_keeps_the_chord(tmp_path):
    points, slope = curve(0.05, 0.0, 1.01)
    code, _ = search(tmp_path, *points)
    assert code == round(code_for(slope))


def test_steep_curve_gives_a_small_code(tmp_path):
    # 107 MHz/V of Kvco / N, the steepest of the design
    points, slope = curve(107e6 * HALF_SPAN / REFERENCE, 0.0, 1.02)
    code, _ = search(tmp_path, *points)
    assert code == round(code_for(slope))
    assert 16 <= code <= 18


def test_falling_curve_takes_the_largest_code(tmp_path):
    code, cycles = search(tmp_path, 1.05, 1.0, 0.95)
    assert code == 127
    assert 2 * 4096 < cycles < 2 * 4096 + 300


def test_pump_override_skips_the_middle_count(tmp_path):
    code, cycles = search(tmp_path, 0.95, 1.05, 1.11, ["+icp_override", "+scan"])
    assert code == 33
    assert 2 * 4096 < cycles < 2 * 4096 + 300


def test_both_overrides_skip_the_search(tmp_path):
    code, cycles = search(tmp_path, 0.95, 1.05, 1.11, ["+icp_override"])
    assert code == 33
    assert cycles < 10


def test_search_counts_three_slope_windows(tmp_path):
    _, cycles = search(tmp_path, 0.95, 1.0, 1.05)
    assert 3 * 4096 < cycles < 3 * 4096 + 300


def test_missing_curve_fails(tmp_path):
    bench = tmp_path / "band_search_bench.sv"
    bench.write_text(bench_text())
    binary = tmp_path / "band_search_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "band_search_bench", "-o", str(binary), str(bench), *map(str, RTL)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary), "+low=0.95"], capture_output=True, text=True)
    assert run.returncode != 0 or "icp " not in run.stdout


@pytest.mark.parametrize("low, high, missed", [(0.95, 1.04, 0), (1.01, 1.09, 1), (0.90, 0.99, 1)])
def test_search_keeps_the_reach_of_its_setting(tmp_path, low, high, missed):
    word = 25 << 20
    count = word / 4096
    reach_low, reach_high, flagged = reach(tmp_path, low, high)
    assert abs(reach_low - low * word) <= 2 * count
    assert abs(reach_high - high * word) <= 2 * count
    assert flagged == missed


def test_both_presets_reach_every_ratio(tmp_path):
    assert reach(tmp_path, 1.01, 1.09, ["+icp_override"]) == (0, 2**26 - 1, 0)

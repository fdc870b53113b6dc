import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("dtc_cal.sv", "dtc_code.sv", "mash11.sv", "serial_divider.sv")]
LIMIT = 16384
QUIET = 4096

# The sampler says early on a positive regressor while G/N is below the wanted value, and on a
# negative one while it is above, so each update moves G/N towards it; +flip sets the share
# of decisions inverted at random and +swing moves the wanted value up and down by that share
# every +period cycles. The preset mode loads the reset gain, then the foreground trim starts.
BENCH = """\
`timescale 1ns/1ps
module dtc_cal_bench;
  logic               div_clk = 1'b1;
  logic               rst_n = 1'b0;
  logic               early = 1'b0;
  logic [1:0]         trim_mode = 2'd3;
  logic               frequency_request = 1'b0;
  logic [24:0]        frequency_hold = {5'd25, 20'h80001};
  logic               frequency_acknowledge;
  logic signed [20:0] residue;
  logic [14:0]        complement;
  logic [4:0]         nint;
  logic [19:0]        frac;
  logic               modulator_dither;
  logic [9:0]         code;
  logic               bypass;
  logic [4:0]         samp_trim;
  logic [27:0]        gain;
  logic               failed;
  logic [3:0]         p;
  real                wanted, base, swing, flip;
  integer             period, request_at, seed, cycles, started, ended, failed_at, acknowledged_at;

  dtc_cal #(.FREQUENCY_RESET({5'd25, 20'h80001})) dut (
    .div_clk, .rst_n, .early, .dtc_enable(1'b1), .dither_enable(1'b0), .modulator_dither_enable(1'b0),
    .fallback_request(1'b0), .trim_mode, .gain_preset(28'd32768000), .frequency_request, .frequency_hold,
    .frequency_acknowledge, .residue, .complement, .nint, .frac, .modulator_dither, .code, .bypass,
    .samp_trim, .gain, .failed);

  mash11 modulator (.div_clk, .rst_n, .nint, .frac, .dither_enable(1'b0), .p, .residue, .complement);

  always #4 div_clk = !div_clk;

  always @(negedge div_clk) begin
    #1;
    wanted = base;
    if (swing > 0.0 && started >= 0 && ((cycles - started) / period) % 2 == 1) wanted = base * (1.0 - swing);
    else if (swing > 0.0 && started >= 0) wanted = base * (1.0 + swing);
    early = (dut.ratio / 262144.0 < wanted) == (dut.regressor >= 0);
    if ($dist_uniform(seed, 0, 999) < flip * 1000.0) early = !early;
  end

  initial begin
    if (!$value$plusargs("swing=%f", swing)) swing = 0.0;
    if (!$value$plusargs("flip=%f", flip)) flip = 0.1;
    if (!$value$plusargs("period=%d", period)) period = 2000;
    if (!$value$plusargs("request=%d", request_at)) request_at = -1;
    seed = 7;
    cycles = 0;
    started = -1;
    ended = -1;
    failed_at = -1;
    acknowledged_at = -1;
    base = 1.2 * 32768000.0 / 4096.0 / 25.5;
    repeat (2) @(negedge div_clk);
    #2 rst_n = 1'b1;
    repeat (200) @(posedge div_clk);
    trim_mode = 2'd1;
    repeat (20000) begin
      @(posedge div_clk);
      cycles = cycles + 1;
      if (started < 0 && dut.calibrating) started = cycles;
      if (started >= 0 && ended < 0 && !dut.calibrating) ended = cycles;
      if (failed_at < 0 && failed) failed_at = cycles;
      if (acknowledged_at < 0 && frequency_acknowledge) acknowledged_at = cycles;
      if (started >= 0 && cycles - started == request_at) begin
        frequency_hold = {5'd25, 20'h40001};
        frequency_request = 1'b1;
      end
    end
    $display("started %0d ended %0d failed %0d acknowledged %0d", started, ended, failed_at, acknowledged_at);
    $display("ratio %.4f wanted %.4f gear %0d frac %0d", dut.ratio / 262144.0, wanted, dut.gear, frac);
    $display("done");
    $finish;
  end
endmodule
"""


def run_bench(tmp_path, *plusargs):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed")
    source = tmp_path / "dtc_cal_bench.sv"
    source.write_text(BENCH)
    binary = tmp_path / "dtc_cal_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "dtc_cal_bench", "-o", str(binary), str(source), *map(str, RTL)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert "done" in lines, run.stdout
    values = {}
    for line in lines:
        words = line.split()
        if words and words[0] in ("started", "ratio"):
            values.update({words[k]: float(words[k + 1]) for k in range(0, len(words), 2)})
    return values


def test_foreground_ends_on_convergence(tmp_path):
    found = run_bench(tmp_path)
    assert found["started"] > 0 and found["failed"] < 0
    length = found["ended"] - found["started"]
    assert QUIET < length < LIMIT
    assert found["gear"] == 0
    assert found["ratio"] == pytest.approx(found["wanted"], rel=5e-3)


def test_foreground_that_never_settles_fails_at_the_limit(tmp_path):
    found = run_bench(tmp_path, "+swing=0.1", "+period=2000")
    assert found["ended"] >= 0
    assert found["failed"] - found["started"] == pytest.approx(LIMIT, abs=3)


def test_new_ratio_waits_for_the_foreground(tmp_path):
    found = run_bench(tmp_path, "+request=1000")
    assert found["failed"] < 0
    assert found["acknowledged"] > found["ended"] > found["started"] + 1000
    assert found["frac"] == 0x40001

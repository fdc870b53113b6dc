`timescale 1ns/1ps
module dtc_cal_foreground_bench;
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

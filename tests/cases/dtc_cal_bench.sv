`timescale 1ns/1ps

module dtc_cal_bench;

  logic               div_clk = 1'b1;
  logic               rst_n = 1'b0;
  logic               early = 1'b0;
  logic               code_dither = 1'b0;
  logic signed [20:0] residue = '0;
  logic [14:0]        complement = 15'h4000;
  logic [4:0]         nint;
  logic [19:0]        frac;
  logic               modulator_dither;
  logic [9:0]         code;
  logic               bypass;
  logic [4:0]         samp_trim;
  logic [27:0]        gain;
  logic               failed;
  logic               frequency_acknowledge;
  integer             file;
  integer             value;
  integer             next_residue;
  integer             next_early;
  integer             edges;

  dtc_cal dut (
    .div_clk,
    .rst_n,
    .early,
    .dtc_enable              (1'b1),
    .dither_enable           (code_dither),
    .modulator_dither_enable (1'b0),
    .fallback_request        (1'b0),
    .trim_mode               (2'd2),
    .gain_preset             (28'd32768000),
    .frequency_request       (1'b0),
    .frequency_hold          ({5'd28, 20'h80001}),
    .frequency_acknowledge,
    .residue,
    .complement,
    .nint,
    .frac,
    .modulator_dither,
    .code,
    .bypass,
    .samp_trim,
    .gain,
    .failed
  );

  always #4 div_clk = !div_clk;

  // one line a falling edge: the residue that mash11 holds before it and the early taken
  // on the rising edge before it
  task automatic read_inputs(output logic found);
    found = $fscanf(file, "%d %d\n", next_residue, next_early) == 2;
    if (found) begin
      if (next_residue <= -(1 << 20) || next_residue > (1 << 20)) $fatal(1, "residue %0d out of range", next_residue);
      residue    = 21'(next_residue);
      complement = 15'(((1 << 20) - next_residue) >> 6);
      early      = next_early != 0;
    end
  endtask

  initial begin
    logic found;
    string path;
    if (!$value$plusargs("inputs=%s", path)) $fatal(1, "missing +inputs=");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "can't open %s", path);
    if ($value$plusargs("code_dither=%d", value)) code_dither = value != 0;

    @(negedge div_clk);
    #1 rst_n = 1'b1;
    read_inputs(found);
    if (!found) $fatal(1, "no inputs in %s", path);
    edges = 0;
    while (found) begin
      @(negedge div_clk);
      #1 $display("edge %0d %0d %0d %0d %0d %0d %0d", dut.ratio, dut.mean, dut.balance, samp_trim, code,
                  bypass, failed);
      edges = edges + 1;
      read_inputs(found);
    end
    $display("done %0d", edges);
    $finish;
  end

endmodule

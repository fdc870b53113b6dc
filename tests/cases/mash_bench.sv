`timescale 1ns/1ps

module mash_bench;

  logic               div_clk = 1'b1;
  logic               rst_n = 1'b0;
  logic [4:0]         nint;
  logic [19:0]        frac;
  logic               dither_enable;
  logic [3:0]         p;
  logic signed [20:0] residue;
  logic signed [20:0] residue_ahead;
  integer             steps;
  integer             value;

  mash11 dut (.*);

  always #4 div_clk = !div_clk;

  initial begin
    if (!$value$plusargs("nint=%d", value)) $fatal(1, "missing +nint=");
    nint = 5'(value);
    if (!$value$plusargs("frac=%d", value)) $fatal(1, "missing +frac=");
    frac = 20'(value);
    if (!$value$plusargs("dither=%d", value)) value = 0;
    dither_enable = value[0];
    if (!$value$plusargs("steps=%d", steps)) $fatal(1, "missing +steps=");

    // release between falling edges, as the sequencer does
    repeat (2) @(negedge div_clk);
    #2 rst_n = 1'b1;

    // edge 0 launches the reset values
    @(negedge div_clk);
    repeat (steps) begin
      @(negedge div_clk);
      #1 $display("step %0d %0d", p, residue);
    end
    $display("done");
    $finish;
  end

endmodule

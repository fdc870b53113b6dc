`timescale 1ns/1ps

module reset_bench;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [5:0]  paddr = 6'h0c;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [31:0] pwdata = '0;
  logic        early = 1'b0;
  logic [31:0] prdata;
  logic        pready;
  logic [3:0]  p;
  logic [9:0]  code;
  logic        bypass;
  logic [2:0]  band;
  logic [2:0]  bank;
  logic [3:0]  track;
  logic        win_lo = 1'b0;
  logic        win_hi = 1'b0;
  logic [6:0]  icp;
  logic [4:0]  samp_trim;
  logic [1:0]  vforce;
  logic        bias_en;
  logic        lock;
  logic        fallback;

  bit [15:0] unknown = '0;

  gaitsynth_logic dut (.*);

  always #4 ref_clk = !ref_clk;
  always #4.1 div_clk = !div_clk;

  // every output port, one bit each in unknown
  task automatic look(input string when);
    logic [15:0] now;
    now = {$isunknown(prdata), $isunknown(pready), $isunknown(p), $isunknown(code), $isunknown(bypass),
           $isunknown(band), $isunknown(bank), $isunknown(track), $isunknown(icp), $isunknown(samp_trim), $isunknown(vforce),
           $isunknown(bias_en), $isunknown(lock), $isunknown(fallback), 2'b00};
    for (int i = 0; i < 16; i++)
      if (now[i] && !unknown[i]) $display("unknown %s %s", name(i), when);
    unknown = unknown | now;
  endtask

  function automatic string name(input int i);
    case (i)
      15: return "prdata";
      14: return "pready";
      13: return "p";
      12: return "code";
      11: return "bypass";
      10: return "band";
      9:  return "bank";
      8:  return "track";
      7:  return "icp";
      6:  return "samp_trim";
      5:  return "vforce";
      4:  return "bias_en";
      3:  return "lock";
      2:  return "fallback";
      default: return "none";
    endcase
  endfunction

  initial begin
    #1 rst_n = 1'b0;
    #2 look("as reset is asserted, before any clock edge");
    repeat (4) @(posedge ref_clk);
    #1 look("while reset is asserted");
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    #1 look("four cycles after release");
    repeat (400) @(posedge ref_clk);
    #1 look("400 cycles after release");
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("done");
    $finish;
  end

endmodule

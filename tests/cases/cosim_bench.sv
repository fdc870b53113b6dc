`timescale 1ns/1ps

module cosim_bench;

  logic        div_clk = 1'b1;
  logic        rst_n = 1'b0;
  logic [28:0] outputs;
  integer      edges;

  loop_cosim dut (.inputs({div_clk, rst_n, 1'b0}), .outputs);

  always #4 div_clk = !div_clk;

  initial begin
    if (!$value$plusargs("edges=%d", edges)) $fatal(1, "missing +edges=");

    // release between falling edges
    repeat (2) @(negedge div_clk);
    #2 rst_n = 1'b1;

    repeat (edges) begin
      @(negedge div_clk);
      #1 $display("launch %0d %0d %0d %0d", outputs[28:25], outputs[24:15], outputs[14],
                  $signed(outputs[13:0]));
    end
    $display("done");
    $finish;
  end

endmodule

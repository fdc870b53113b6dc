module reset_sync #(
  parameter bit NEGEDGE = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  output logic synced_n
);

  logic [1:0] stages;

  // assert at once, release two edges later
  if (NEGEDGE) begin : falling
    always_ff @(negedge clk or negedge rst_n) begin
      if (!rst_n) stages <= '0;
      else        stages <= {stages[0], 1'b1};
    end
  end else begin : rising
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) stages <= '0;
      else        stages <= {stages[0], 1'b1};
    end
  end

  assign synced_n = stages[1];

endmodule

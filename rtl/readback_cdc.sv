module readback_cdc #(
  parameter int WIDTH = 33
) (
  input  logic             div_clk,
  input  logic             div_rst_n,
  input  logic [WIDTH-1:0] div_value,
  input  logic             ref_clk,
  input  logic             ref_rst_n,
  output logic [WIDTH-1:0] ref_value
);

  logic             request;
  logic [1:0]       request_sync;
  logic             acknowledge;
  logic [1:0]       acknowledge_sync;
  logic [WIDTH-1:0] hold;

  // div_clk side: capture on each new request
  always_ff @(negedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      request_sync <= '0;
      acknowledge  <= 1'b0;
      hold         <= '0;
    end else begin
      request_sync <= {request_sync[0], request};
      if (request_sync[1] != acknowledge) begin
        hold        <= div_value;
        acknowledge <= request_sync[1];
      end
    end
  end

  // ref_clk side: hold is still while the acknowledge crosses
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      acknowledge_sync <= '0;
      request          <= 1'b0;
      ref_value        <= '0;
    end else begin
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};
      if (acknowledge_sync[1] == request) begin
        ref_value <= hold;
        request   <= !request;
      end
    end
  end

endmodule

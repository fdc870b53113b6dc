module frequency_handshake #(
  parameter logic [24:0] FREQUENCY_RESET = {5'd28, 20'h80001}
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [24:0] target,
  input  logic        acknowledge,
  output logic [24:0] hold,
  output logic        request,
  output logic        loaded
);

  logic [1:0] acknowledge_sync;
  logic       idle;

  // hold changes only while no request is open
  assign idle   = acknowledge_sync[1] == request;
  assign loaded = idle && hold == target;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      acknowledge_sync <= '0;
      hold             <= FREQUENCY_RESET;
      request          <= 1'b0;
    end else begin
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};
      if (idle && hold != target) begin
        hold    <= target;
        request <= !request;
      end
    end
  end

endmodule

module count_cdc #(
  parameter int WIDTH = 12
) (
  input  logic             div_clk,
  input  logic             div_rst_n,
  input  logic             ref_clk,
  input  logic             ref_rst_n,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] decoded;

  // div_clk edges, counted in Gray code
  assign binary_next = binary + 1'b1;

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // ref_clk side
  always_comb begin
    decoded[WIDTH-1] = gray_sync[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) decoded[i] = decoded[i+1] ^ gray_sync[i];
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      count     <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
      count     <= decoded;
    end
  end

endmodule

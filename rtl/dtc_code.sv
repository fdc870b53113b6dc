module dtc_code (
  input  logic               div_clk,
  input  logic               rst_n,
  input  logic [21:0]        ratio,
  input  logic               dither_enable,
  input  logic               bypass_next,
  input  logic [14:0]        complement,
  output logic [9:0]         code,
  output logic               bypass
);

  localparam logic [16:0] DITHER_SEED = 17'h1b3c5;

  logic [16:0] lfsr;
  logic        u;
  logic [37:0] product;
  logic [37:0] rounded;
  logic [9:0]  code_next;

  // code = floor(G (1 - r) / N + u), G/N in Q12.10, 1 - r in Q1.14, u = 0 or 1/2
  // 1 - r comes from the step whose p left two falling edges before this launch, and
  // the divider counts that p in the cycle that the delayed edge closes.
  assign u          = dither_enable & lfsr[16];
  assign product    = 38'(ratio) * 38'(complement);
  assign rounded    = (product + (u ? 38'd1 << 23 : 38'd0)) >> 24;
  assign code_next  = (rounded > 38'd1023) ? 10'd1023 : rounded[9:0];

  // launch registers
  always_ff @(negedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr   <= DITHER_SEED;
      code   <= '0;
      bypass <= 1'b1;
    end else begin
      lfsr   <= {lfsr[15:0], lfsr[16] ^ lfsr[13]};
      code   <= code_next;
      bypass <= bypass_next;
    end
  end

endmodule

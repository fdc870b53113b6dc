module dtc_cal (
  input  logic               div_clk,
  input  logic               rst_n,
  input  logic [4:0]         nint,
  input  logic [19:0]        frac,
  input  logic [27:0]        gain_preset,
  input  logic               dtc_enable,
  input  logic               dither_enable,
  input  logic signed [20:0] residue,
  output logic [9:0]         code,
  output logic               bypass
);

  localparam logic [16:0] DITHER_SEED = 17'h1b3c5;
  localparam logic [21:0] RATIO_MAX   = '1;

  logic [16:0] lfsr;
  logic [27:0] gain;
  logic [45:0] quotient;
  logic [21:0] ratio;
  logic        u;
  logic [14:0] complement;
  logic [37:0] product;
  logic [37:0] rounded;
  logic [9:0]  code_next;

  // G in steps per reference period, Q16.12
  // The preset serves until the gain trim exists, so the first code after reset is already right.
  assign gain = gain_preset;

  // G/N in Q12.10 with N = {nint, frac} in Q5.20
  // gain, nint and frac are quasi-static, so the divider is a multicycle path.
  assign quotient = {gain, 18'd0} / {21'd0, nint, frac};
  assign ratio    = (quotient > 46'(RATIO_MAX)) ? RATIO_MAX : quotient[21:0];

  // code = floor(G (1 - r) / N + u), 1 - r in Q1.14, u = 0 or 1/2
  // The divider counts p one cycle after its launch, so the edge that this code
  // delays closes the cycle of the residue launched on the previous falling edge.
  assign u          = dither_enable & lfsr[16];
  assign complement = 15'((22'sh100000 - 22'(residue)) >> 6);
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
      bypass <= !dtc_enable;
    end
  end

endmodule

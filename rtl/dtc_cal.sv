module dtc_cal (
  input  logic               div_clk,
  input  logic               rst_n,
  input  logic [4:0]         nint,
  input  logic [19:0]        frac,
  input  logic [27:0]        gain_preset,
  input  logic               dtc_enable,
  input  logic               dither_enable,
  input  logic signed [20:0] residue_ahead,
  output logic [9:0]         code,
  output logic               bypass,
  output logic               ready
);

  localparam logic [16:0] DITHER_SEED = 17'h1b3c5;
  localparam int          RATIO_STEPS = 22;

  function automatic logic [9:0] clamp(input logic [13:0] value);
    return (value > 14'd1023) ? 10'd1023 : value[9:0];
  endfunction

  logic [16:0] lfsr;
  logic [27:0] gain;

  // ratio divider state
  logic [27:0] gain_operand;
  logic [4:0]  nint_operand;
  logic [19:0] frac_operand;
  logic        stale;
  logic        busy;
  logic        saturate;
  logic [4:0]  count;
  logic [24:0] remainder;
  logic [21:0] dividend;
  logic [20:0] quotient;
  logic [21:0] ratio;

  logic        changed;
  logic [24:0] divisor;
  logic [25:0] shifted;
  logic        fits;
  logic [21:0] quotient_next;

  logic        u;
  logic [14:0] complement;
  logic [37:0] product;
  logic [13:0] whole;
  logic [9:0]  code_next;

  // gain register
  always_ff @(negedge div_clk or negedge rst_n) begin
    if (!rst_n) gain <= '0;
    else        gain <= gain_preset;
  end

  // G/N by restoring division, G in Q16.12, N = {nint, frac} / 2^20, ratio in Q12.10
  assign changed       = stale || gain != gain_operand || nint != nint_operand || frac != frac_operand;
  assign divisor       = {nint_operand, frac_operand};
  assign shifted       = {remainder, dividend[21]};
  assign fits          = shifted >= {1'b0, divisor};
  assign quotient_next = {quotient, fits};

  always_ff @(negedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      gain_operand <= '0;
      nint_operand <= '0;
      frac_operand <= '0;
      stale        <= 1'b1;
      busy         <= 1'b0;
      saturate     <= 1'b0;
      count        <= '0;
      remainder    <= '0;
      dividend     <= '0;
      quotient     <= '0;
      ratio        <= '0;
      ready        <= 1'b0;
    end else if (changed) begin
      gain_operand <= gain;
      nint_operand <= nint;
      frac_operand <= frac;
      stale        <= 1'b0;
      busy         <= 1'b1;
      saturate     <= {1'b0, gain[27:4]} >= {nint, frac};
      count        <= 5'(RATIO_STEPS);
      remainder    <= {1'b0, gain[27:4]};
      dividend     <= {gain[3:0], 18'd0};
      quotient     <= '0;
      ready        <= 1'b0;
    end else if (busy) begin
      remainder <= fits ? 25'(shifted - {1'b0, divisor}) : shifted[24:0];
      dividend  <= dividend << 1;
      quotient  <= quotient_next[20:0];
      count     <= count - 5'd1;
      if (count == 5'd1) begin
        busy  <= 1'b0;
        ready <= 1'b1;
        ratio <= saturate ? '1 : quotient_next;
      end
    end
  end

  // code from the residue of the step that launches next, 1 - r in Q1.14
  assign u               = dither_enable & lfsr[16];
  assign complement = 15'((22'sh100000 - 22'(residue_ahead)) >> 6);
  assign product    = 38'(ratio) * 38'(complement);
  assign whole      = 14'((product + (u ? 38'd1 << 23 : 38'd0)) >> 24);

  // Until the ratio is ready the code holds at its value for r = 0, so the
  // DTC never sees a code made from a half-finished quotient.
  assign code_next = ready ? clamp(whole) : clamp(14'(ratio[21:10]));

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

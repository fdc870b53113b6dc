`timescale 1ns/1ps

module loop_cosim (
  input  logic [2:0]  inputs,
  output logic [28:0] outputs
);

  localparam longint RATIO_MAX = 2**22 - 1;

  logic               div_clk;
  logic               rst_n;
  logic               early;
  logic [4:0]         nint;
  logic [19:0]        frac;
  logic [21:0]        ratio;
  logic               dither_enable;
  logic               code_dither_enable;
  logic               dtc_enable;
  logic [3:0]         p;
  logic signed [20:0] residue;
  logic [14:0]        complement;
  logic signed [20:0] divider_residue;
  logic [9:0]         code;
  logic               bypass;
  integer             value;
  real                gain_steps;
  longint             gain;
  longint             quotient;

  // d_cosim numbers vector bits from the msb, so div_clk is input 0 and p[3] output 0.
  // early is carried for the gain trim and the code path does not use it.
  // p leaves as the logic's own does, for the launch flip-flops of pll_top.
  // The residue goes out as r in Q1.13 for the behavioural divider of the settling run,
  // registered once more so that it moves with the code that it pairs with.
  assign {div_clk, rst_n, early} = inputs;
  assign outputs = {p, code, bypass, divider_residue[20:7]};

  always_ff @(negedge div_clk or negedge rst_n) begin
    if (!rst_n) divider_residue <= '0;
    else        divider_residue <= residue;
  end

  // settings from plusargs
  // G/N is worked out here once, as the trim would leave it, so the first code after reset is right.
  initial begin
    if (!$value$plusargs("nint=%d", value)) value = 28;
    if (value < 22 || value > 28) $fatal(1, "+nint=%0d outside 22 to 28", value);
    nint = 5'(value);

    if (!$value$plusargs("frac=%d", value)) value = 524289;
    if (value < 0 || value > 1048575) $fatal(1, "+frac=%0d outside 0 to 1048575", value);
    frac = 20'(value);

    // no default gain, because a wrong one would pass unnoticed
    if (!$value$plusargs("gain=%f", gain_steps)) $fatal(1, "missing +gain= (DTC steps per reference period)");
    if (gain_steps <= 0.0 || gain_steps >= 65536.0) $fatal(1, "+gain=%f outside 0 to 65536", gain_steps);
    gain     = longint'($rtoi(gain_steps * 4096.0 + 0.5));
    quotient = (gain << 18) / ((longint'(nint) << 20) + longint'(frac));
    ratio    = 22'(quotient > RATIO_MAX ? RATIO_MAX : quotient);

    if (!$value$plusargs("dither=%d", value)) value = 0;
    dither_enable = value != 0;
    if (!$value$plusargs("code_dither=%d", value)) value = 0;
    code_dither_enable = value != 0;
    if (!$value$plusargs("dtc_enable=%d", value)) value = 1;
    dtc_enable = value != 0;
  end

  mash11 modulator (
    .div_clk,
    .rst_n,
    .nint,
    .frac,
    .dither_enable,
    .p,
    .residue,
    .complement
  );

  dtc_code code_path (
    .div_clk,
    .rst_n,
    .ratio,
    .dither_enable (code_dither_enable),
    .bypass_next   (!dtc_enable),
    .complement,
    .code,
    .bypass
  );

endmodule

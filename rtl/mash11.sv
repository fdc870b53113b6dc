module mash11 (
  input  logic               div_clk,
  input  logic               rst_n,
  input  logic [4:0]         nint,
  input  logic [19:0]        frac,
  input  logic               dither_enable,
  output logic [3:0]         p,
  output logic signed [20:0] residue,
  output logic [14:0]        complement
);

  localparam logic [22:0] DITHER_SEED = 23'h2a5f31;

  logic [22:0]       lfsr;
  logic [19:0]       s1, s2;
  logic              c2_prev;
  logic              d;
  logic [20:0]       x;
  logic [20:0]       sum1;
  logic [20:0]       sum2;
  logic              c1, c2;
  logic signed [2:0] y;
  logic [3:0]        step_modulus;

  // first accumulator with dithered input
  assign d    = dither_enable & lfsr[22];
  assign x    = {1'b0, frac} + {20'd0, d};
  assign sum1 = x + {1'b0, s1};
  assign c1   = sum1[20];

  // second accumulator fed by the new first sum
  assign sum2 = {1'b0, s2} + {1'b0, sum1[19:0]};
  assign c2   = sum2[20];

  assign y            = $signed({2'b00, c1}) + $signed({2'b00, c2}) - $signed({2'b00, c2_prev});
  assign step_modulus = 4'($signed({2'b00, nint}) + 7'(y) - 7'sd16);

  // The launch flip-flops beside the divider take p on the next falling edge, and the
  // divider counts it from the rising edge after that. r and 1 - r (Q1.14, for the code
  // path) therefore leave one falling edge after their p, so that the code delays the edge
  // that closes the cycle counting it.
  // r[n] = r[n-1] + y - x/M = (s2[n-1] - s2[n]) / M = c2[n] - s1[n] / M
  // p resets to the longest modulus in use (Nint 28), so the divider never
  // hands the div_clk logic a short cycle while the loop leaves reset.
  always_ff @(negedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr       <= DITHER_SEED;
      s1         <= '0;
      s2         <= '0;
      c2_prev    <= 1'b0;
      p          <= 4'd12;
      residue    <= '0;
      complement <= 15'h4000;
    end else begin
      lfsr       <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
      s1         <= sum1[19:0];
      s2         <= sum2[19:0];
      c2_prev    <= c2;
      p          <= step_modulus;
      residue    <= 21'({c2_prev, 20'd0} - {1'b0, s1});
      complement <= {!c2_prev, s1[19:6]};
    end
  end

endmodule

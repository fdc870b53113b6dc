module serial_divider #(
  parameter int DIVIDEND_WIDTH = 54,
  parameter int DIVISOR_WIDTH  = 25,
  parameter int QUOTIENT_WIDTH = 30
) (
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      start,
  input  logic [DIVIDEND_WIDTH-1:0] dividend,
  input  logic [DIVISOR_WIDTH-1:0]  divisor,
  output logic [QUOTIENT_WIDTH-1:0] quotient,
  output logic                      busy,
  output logic                      done
);

  localparam int HIGH_WIDTH = DIVIDEND_WIDTH - QUOTIENT_WIDTH;
  localparam int COUNT_WIDTH = $clog2(QUOTIENT_WIDTH + 1);

  logic [DIVISOR_WIDTH:0]      remainder;
  logic [QUOTIENT_WIDTH-1:0]   low;
  logic [COUNT_WIDTH-1:0]      remaining;
  logic [DIVISOR_WIDTH+1:0]    trial;
  logic                        overflow;

  // restoring division, one quotient bit a cycle; the bits above the
  // quotient must already be below the divisor, else the quotient saturates
  assign trial = {remainder, low[QUOTIENT_WIDTH-1]} - {2'b00, divisor};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      low       <= '0;
      remaining <= '0;
      quotient  <= '0;
      overflow  <= 1'b0;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder <= (DIVISOR_WIDTH + 1)'(dividend[DIVIDEND_WIDTH-1 -: HIGH_WIDTH]);
        low       <= dividend[QUOTIENT_WIDTH-1:0];
        overflow  <= (DIVISOR_WIDTH + 1)'(dividend[DIVIDEND_WIDTH-1 -: HIGH_WIDTH]) >= {1'b0, divisor}
                     || divisor == '0;
        remaining <= COUNT_WIDTH'(QUOTIENT_WIDTH);
        busy      <= 1'b1;
      end else if (busy) begin
        if (trial[DIVISOR_WIDTH+1]) begin
          remainder <= {remainder[DIVISOR_WIDTH-1:0], low[QUOTIENT_WIDTH-1]};
          low       <= {low[QUOTIENT_WIDTH-2:0], 1'b0};
        end else begin
          remainder <= trial[DIVISOR_WIDTH:0];
          low       <= {low[QUOTIENT_WIDTH-2:0], 1'b1};
        end
        remaining <= remaining - 1'b1;
        if (remaining == 1) begin
          busy     <= 1'b0;
          done     <= 1'b1;
          quotient <= overflow ? '1
                      : {low[QUOTIENT_WIDTH-2:0], !trial[DIVISOR_WIDTH+1]};
        end
      end
    end
  end

endmodule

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

  localparam int HIGH_WIDTH  = DIVIDEND_WIDTH - QUOTIENT_WIDTH;
  localparam int COUNT_WIDTH = $clog2(QUOTIENT_WIDTH + 1);
  localparam int TRIAL_WIDTH = DIVISOR_WIDTH + 2;
  localparam int LOW_BITS    = TRIAL_WIDTH / 2;
  localparam int HIGH_BITS   = TRIAL_WIDTH - LOW_BITS;

  logic [DIVISOR_WIDTH-1:0]  held_divisor;
  logic [DIVISOR_WIDTH:0]    remainder;
  logic [QUOTIENT_WIDTH-1:0] low;
  logic [COUNT_WIDTH-1:0]    remaining;
  logic                      overflow;
  logic                      second_half;
  logic [TRIAL_WIDTH-1:0]    shifted;
  logic [TRIAL_WIDTH-1:0]    subtrahend;
  logic [LOW_BITS:0]         low_trial;
  logic [LOW_BITS-1:0]       low_difference;
  logic                      low_borrow;
  logic [HIGH_BITS-1:0]      high_trial;
  logic                      fits;

  // restoring division, one quotient bit every two cycles; the trial subtraction
  // is split in two halves with the borrow registered between them, to keep the
  // carry chain short against the 5 ns div_clk of the band search
  assign shifted    = {remainder, low[QUOTIENT_WIDTH-1]};
  assign subtrahend = {2'b00, held_divisor};
  assign low_trial  = {1'b0, shifted[LOW_BITS-1:0]} - {1'b0, subtrahend[LOW_BITS-1:0]};
  assign high_trial = shifted[TRIAL_WIDTH-1:LOW_BITS] - subtrahend[TRIAL_WIDTH-1:LOW_BITS]
                      - HIGH_BITS'(low_borrow);
  assign fits       = !high_trial[HIGH_BITS-1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held_divisor   <= '0;
      remainder      <= '0;
      low            <= '0;
      remaining      <= '0;
      quotient       <= '0;
      overflow       <= 1'b0;
      second_half    <= 1'b0;
      low_difference <= '0;
      low_borrow     <= 1'b0;
      busy           <= 1'b0;
      done           <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        held_divisor <= divisor;
        remainder    <= (DIVISOR_WIDTH + 1)'(dividend[DIVIDEND_WIDTH-1 -: HIGH_WIDTH]);
        low          <= dividend[QUOTIENT_WIDTH-1:0];
        overflow     <= (DIVISOR_WIDTH + 1)'(dividend[DIVIDEND_WIDTH-1 -: HIGH_WIDTH]) >= {1'b0, divisor}
                        || divisor == '0;
        remaining    <= COUNT_WIDTH'(QUOTIENT_WIDTH);
        second_half  <= 1'b0;
        busy         <= 1'b1;
      end else if (busy && !second_half) begin
        low_difference <= low_trial[LOW_BITS-1:0];
        low_borrow     <= low_trial[LOW_BITS];
        second_half    <= 1'b1;
      end else if (busy) begin
        second_half <= 1'b0;
        if (fits) remainder <= (DIVISOR_WIDTH + 1)'({high_trial, low_difference});
        else      remainder <= shifted[DIVISOR_WIDTH:0];
        low       <= {low[QUOTIENT_WIDTH-2:0], fits};
        remaining <= remaining - 1'b1;
        if (remaining == 1) begin
          busy     <= 1'b0;
          done     <= 1'b1;
          quotient <= overflow ? '1 : {low[QUOTIENT_WIDTH-2:0], fits};
        end
      end
    end
  end

endmodule

module lock_detect #(
  parameter int WINDOW       = 32,
  parameter int WINDOWS      = 8,
  parameter int MASK_CYCLES  = 125,
  parameter int COUNT_WIDTH  = 12
) (
  input  logic                   ref_clk,
  input  logic                   rst_n,
  input  logic                   restart,
  input  logic [COUNT_WIDTH-1:0] div_count,
  output logic                   locked,
  output logic                   lost
);

  localparam int FILLED_WIDTH = $clog2(WINDOWS + 1);
  localparam int TIMER_WIDTH = $clog2(MASK_CYCLES > WINDOW ? MASK_CYCLES + 1 : WINDOW + 1);

  logic [TIMER_WIDTH-1:0]       timer;
  logic                         masked;
  logic [COUNT_WIDTH-1:0]       window_start;
  logic [COUNT_WIDTH-1:0]       window_count;
  logic signed [7:0]            deviation;
  logic signed [7:0]            history [WINDOWS];
  logic [FILLED_WIDTH-1:0]      filled;
  logic signed [11:0]           window_sum;
  logic signed [11:0]           window_sum_next;
  logic signed [11:0]           since_lock;
  logic signed [11:0]           since_lock_next;

  // count - 32 of the window just closed, clamped to a byte
  assign window_count = div_count - window_start;

  logic signed [COUNT_WIDTH-1:0] difference;

  assign difference = $signed(window_count - COUNT_WIDTH'(WINDOW));

  always_comb begin
    if (difference > 127)       deviation = 8'sd127;
    else if (difference < -128) deviation = -8'sd128;
    else                        deviation = 8'(difference);
  end

  // windows follow each other without a gap, so any run of them sums to the
  // total count over that run, whatever phase a single window caught
  assign window_sum_next = window_sum + 12'(deviation) - 12'(history[WINDOWS-1]);
  assign since_lock_next = since_lock + 12'(deviation);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      timer        <= TIMER_WIDTH'(MASK_CYCLES - 1);
      masked       <= 1'b1;
      window_start <= '0;
      filled       <= '0;
      window_sum   <= '0;
      since_lock   <= '0;
      locked       <= 1'b0;
      lost         <= 1'b0;
      for (int i = 0; i < WINDOWS; i++) history[i] <= '0;
    end else begin
      lost <= 1'b0;

      if (restart) begin
        timer      <= TIMER_WIDTH'(MASK_CYCLES - 1);
        masked     <= 1'b1;
        filled     <= '0;
        window_sum <= '0;
        locked     <= 1'b0;
        for (int i = 0; i < WINDOWS; i++) history[i] <= '0;
      end else if (timer != 0) begin
        timer <= timer - 1'b1;
      end else begin
        timer        <= TIMER_WIDTH'(WINDOW - 1);
        masked       <= 1'b0;
        window_start <= div_count;

        // the first edge after the mask only opens a window
        if (!masked) begin
          window_sum <= window_sum_next;
          history[0] <= deviation;
          for (int i = 1; i < WINDOWS; i++) history[i] <= history[i-1];
          if (filled != FILLED_WIDTH'(WINDOWS)) filled <= filled + 1'b1;

          if (!locked) begin
            if (filled >= FILLED_WIDTH'(WINDOWS - 1) && window_sum_next >= -12'sd1 && window_sum_next <= 12'sd1) begin
              locked     <= 1'b1;
              since_lock <= '0;
            end
          end else if (since_lock_next >= 12'sd2 || since_lock_next <= -12'sd2) begin
            locked <= 1'b0;
            lost   <= 1'b1;
            filled <= '0;
          end else begin
            since_lock <= since_lock_next;
          end
        end
      end
    end
  end

endmodule

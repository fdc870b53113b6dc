module vctrl_track #(
  parameter int         FILTER_CYCLES  = 256,
  parameter int         HOLDOFF_CYCLES = 1024,
  parameter logic [3:0] CENTRE         = 4'd8
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       win_lo,
  input  logic       win_hi,
  input  logic       enable,
  input  logic       centre,
  output logic [3:0] track
);

  localparam int TIMER_WIDTH = $clog2((FILTER_CYCLES > HOLDOFF_CYCLES ? FILTER_CYCLES : HOLDOFF_CYCLES) + 1);

  logic [1:0] low_sync, high_sync;
  logic       low, high;
  logic       rising;
  logic       holding;
  logic       room;
  logic [TIMER_WIDTH-1:0] timer;

  // both comparators high at once can only be a fault, and moves nothing
  assign low  = low_sync[1] && !high_sync[1];
  assign high = high_sync[1] && !low_sync[1];
  assign room = high ? track != 4'd15 : track != 4'd0;

  // synchronizers
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      low_sync  <= '0;
      high_sync <= '0;
    end else begin
      low_sync  <= {low_sync[0], win_lo};
      high_sync <= {high_sync[0], win_hi};
    end
  end

  // filter, step and hold-off
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      track   <= CENTRE;
      timer   <= '0;
      rising  <= 1'b0;
      holding <= 1'b0;
    end else if (centre) begin
      track   <= CENTRE;
      timer   <= '0;
      holding <= 1'b0;
    end else if (!enable) begin
      timer   <= '0;
      holding <= 1'b0;
    end else if (holding) begin
      if (timer == 0) holding <= 1'b0;
      else            timer   <= timer - 1'b1;
    end else if (!(low || high) || !room || high != rising) begin
      // at a code end the window stays asserted and the loop is left to lose lock and search
      timer  <= '0;
      rising <= high;
    end else if (timer == TIMER_WIDTH'(FILTER_CYCLES - 1)) begin
      track   <= high ? track + 1'b1 : track - 1'b1;
      timer   <= TIMER_WIDTH'(HOLDOFF_CYCLES - 1);
      holding <= 1'b1;
    end else begin
      timer <= timer + 1'b1;
    end
  end

endmodule

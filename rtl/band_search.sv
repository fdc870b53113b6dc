module band_search #(
  parameter int          SETTLE_CYCLES = 16,
  parameter int          SEARCH_WINDOW = 128,
  parameter int          SLOPE_WINDOW  = 4096,
  parameter int          COUNT_WIDTH   = 12,
  parameter logic [19:0] X_CAL         = 20'h80001,
  parameter real         UNIT          = 0.5e-6,
  parameter real         GAIN          = 2.0,
  parameter real         DESIGN        = 2000.0,
  parameter real         SPAN          = 0.5,
  parameter real         REFERENCE     = 125.0e6,
  parameter real         COUNT_RATIO   = 1.5,
  parameter logic [6:0]  ICP_RESET     = 7'd64
) (
  input  logic                   ref_clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic [24:0]            frequency,
  input  logic                   setting_override_enable,
  input  logic [5:0]             setting_override,
  input  logic                   icp_override_enable,
  input  logic [6:0]             icp_override,
  input  logic                   frequency_loaded,
  input  logic [COUNT_WIDTH-1:0] div_count,
  output logic [24:0]            search_frequency,
  output logic [1:0]             vforce,
  output logic [5:0]             setting,
  output logic [6:0]             icp,
  output logic                   busy,
  output logic                   done,
  output logic [25:0]            reach_low,
  output logic [25:0]            reach_high,
  output logic                   missed
);

  // Icp Kvco / N = DESIGN with Kvco / N = slope REFERENCE / (SLOPE_WINDOW SPAN), so the pump
  // code is PUMP_NUMERATOR / (2 slope) rounded. The slope is that of the quadratic through the
  // low, middle and high counts, taken where it passes SLOPE_WINDOW (the lock point at the
  // programmed ratio), in counts over SPAN: slope = (high - low) + 2 (high + low - 2 middle) u,
  // with u = (SLOPE_WINDOW - middle) / rise, the rise of the half that holds the lock point.
  localparam longint PUMP_NUMERATOR = longint'(2.0 * DESIGN * SLOPE_WINDOW * SPAN / (GAIN * UNIT * REFERENCE) + 0.5);
  localparam int     NUMERATOR_WIDTH = 20;
  localparam int     WINDOW_SHIFT    = $clog2(SLOPE_WINDOW);

  // a slope window is counted in two halves, so that div_count wraps in neither; COUNT_RATIO is
  // the largest div_clk over ref_clk the search can see (4.2 GHz at N = 22.4)
  localparam int SUB_WINDOW    = SLOPE_WINDOW / 2;
  localparam int SLOPE_WIDTH   = COUNT_WIDTH + 1;
  localparam int BEND_WIDTH    = SLOPE_WIDTH + 3;
  localparam int DIVISOR_WIDTH = SLOPE_WIDTH + 3;

  if (SLOPE_WINDOW != 2 ** WINDOW_SHIFT || SEARCH_WINDOW >= SUB_WINDOW
      || SUB_WINDOW * COUNT_RATIO >= 2.0 ** COUNT_WIDTH
      || 2.0 ** (2 * SLOPE_WIDTH + 1) >= 2.0 ** (NUMERATOR_WIDTH + DIVISOR_WIDTH)
      || PUMP_NUMERATOR + 3 * SLOPE_WINDOW * COUNT_RATIO >= 2.0 ** NUMERATOR_WIDTH
      || 6 * SLOPE_WINDOW * COUNT_RATIO >= 2.0 ** DIVISOR_WIDTH) begin : width_check
    $error("band_search: SLOPE_WINDOW overflows the count widths at COUNT_RATIO");
  end

  localparam logic [1:0] VLO  = 2'd1;
  localparam logic [1:0] VMID = 2'd2;
  localparam logic [1:0] VHI  = 2'd3;

  typedef enum logic [3:0] {IDLE, SETTLE, COUNT, SCAN, SCALE, CHECK, BEND, DIVIDE, CORRECT, FINISH} phase_t;

  phase_t                 phase;
  logic [1:0]             level;
  logic [15:0]            timer;
  logic [COUNT_WIDTH-1:0] window_start;
  logic [COUNT_WIDTH-1:0] elapsed;
  logic [SLOPE_WIDTH-1:0] total;
  logic [SLOPE_WIDTH-1:0] count_sum;
  logic [COUNT_WIDTH-1:0] measured;
  logic [COUNT_WIDTH-1:0] previous;
  logic [SLOPE_WIDTH-1:0] low_count;
  logic [SLOPE_WIDTH-1:0] middle_count;
  logic [SLOPE_WIDTH-1:0] high_count;
  logic                   stepped;
  logic                   bending;
  logic                   correcting;
  logic [24:0]            calibration;
  logic [24:0]            midpoint;
  logic [25:0]            sum;
  logic                   above;
  logic                   below;

  logic [SLOPE_WIDTH-1:0]   chord;
  logic [SLOPE_WIDTH:0]     lower_rise;
  logic [SLOPE_WIDTH:0]     upper_rise;
  logic                     lower_half;
  logic [SLOPE_WIDTH-1:0]   rise;
  logic [SLOPE_WIDTH-1:0]   offset;
  logic [SLOPE_WIDTH-1:0]   position;
  logic                     steeper;
  logic [SLOPE_WIDTH-1:0]   centred;
  logic [SLOPE_WIDTH:0]     difference;
  logic                     flattening;
  logic [SLOPE_WIDTH-1:0]   bend;
  logic [BEND_WIDTH-1:0]    correction;
  logic                     correction_adds;
  logic signed [BEND_WIDTH:0] slope;

  logic                     divide_start;
  logic                     divide_done;
  logic [NUMERATOR_WIDTH-1:0] quotient;
  logic [NUMERATOR_WIDTH+DIVISOR_WIDTH-1:0] dividend;
  logic [DIVISOR_WIDTH-1:0] divisor;
  logic [6:0]               rounded;

  logic [SLOPE_WIDTH+24:0] low_scaled;
  logic [SLOPE_WIDTH+24:0] high_scaled;
  logic [SLOPE_WIDTH-1:0]  low_shift;
  logic [SLOPE_WIDTH-1:0]  high_shift;
  logic [3:0]              scale_steps;
  logic [SLOPE_WIDTH+24:0] target_scaled;
  logic [24:0]             low_operand;
  logic [25:0]             low_partial;
  logic [25:0]             high_partial;
  logic [24:0]            measured_frequency;

  assign calibration = {frequency[24:20], X_CAL};
  assign sum         = {1'b0, frequency} + {1'b0, calibration};
  assign midpoint    = sum[25:1];
  assign elapsed     = div_count - window_start;
  assign count_sum   = total + SLOPE_WIDTH'(elapsed);

  // the slope counts run with the divider at the programmed ratio, so the
  // calibration frequency is compared as low N_prog <= W N_cal <= high N_prog
  assign low_operand   = bending ? 25'({bend, 1'b0}) : frequency;
  assign low_partial   = {1'b0, low_scaled[SLOPE_WIDTH+24:SLOPE_WIDTH]} + (low_shift[0] ? {1'b0, low_operand} : '0);
  assign high_partial  = {1'b0, high_scaled[SLOPE_WIDTH+24:SLOPE_WIDTH]} + (high_shift[0] ? {1'b0, frequency} : '0);
  assign target_scaled = (SLOPE_WIDTH + 25)'(calibration) * SLOPE_WINDOW;
  assign above = high_count < SLOPE_WIDTH'(SLOPE_WINDOW) || high_scaled < target_scaled;
  assign below = low_count > SLOPE_WIDTH'(SLOPE_WINDOW) || low_scaled > target_scaled;

  // half of the curve that holds the lock point
  assign chord      = high_count - low_count;
  assign lower_rise = {1'b0, middle_count} - {1'b0, low_count};
  assign upper_rise = {1'b0, high_count} - {1'b0, middle_count};
  assign lower_half = middle_count >= SLOPE_WIDTH'(SLOPE_WINDOW);
  assign rise       = lower_half ? lower_rise[SLOPE_WIDTH-1:0] : upper_rise[SLOPE_WIDTH-1:0];
  assign centred    = middle_count - SLOPE_WIDTH'(SLOPE_WINDOW);
  assign offset     = lower_half ? centred : -centred;
  assign position   = offset > rise ? rise : offset;
  assign difference = lower_rise - upper_rise;
  assign flattening = !difference[SLOPE_WIDTH] && difference != 0;
  assign steeper    = lower_half ? flattening : difference[SLOPE_WIDTH];
  assign bend       = difference[SLOPE_WIDTH] ? -difference[SLOPE_WIDTH-1:0] : difference[SLOPE_WIDTH-1:0];
  assign slope      = $signed({1'b0, BEND_WIDTH'(chord)})
                      + (correction_adds ? $signed({1'b0, correction}) : -$signed({1'b0, correction}));

  // position term 2 bend position / rise first, then the pump code
  assign dividend = correcting
                    ? (NUMERATOR_WIDTH + DIVISOR_WIDTH)'((2 * SLOPE_WIDTH + 2)'(low_scaled) + (2 * SLOPE_WIDTH + 2)'(rise >> 1))
                    : (NUMERATOR_WIDTH + DIVISOR_WIDTH)'(NUMERATOR_WIDTH'(PUMP_NUMERATOR) + NUMERATOR_WIDTH'(slope));
  assign divisor  = correcting ? DIVISOR_WIDTH'(rise) : DIVISOR_WIDTH'(slope) << 1;

  serial_divider #(
    .DIVIDEND_WIDTH (NUMERATOR_WIDTH + DIVISOR_WIDTH),
    .DIVISOR_WIDTH  (DIVISOR_WIDTH),
    .QUOTIENT_WIDTH (NUMERATOR_WIDTH)
  ) pump_divider (
    .clk      (ref_clk),
    .rst_n,
    .start    (divide_start),
    .dividend,
    .divisor,
    .quotient,
    .busy     (),
    .done     (divide_done)
  );

  assign rounded = quotient > 127 ? 7'd127 : quotient == 0 ? 7'd1 : quotient[6:0];

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase            <= IDLE;
      level            <= VMID;
      timer            <= '0;
      window_start     <= '0;
      total            <= '0;
      measured         <= '0;
      previous         <= '0;
      low_count        <= '0;
      middle_count     <= '0;
      high_count       <= '0;
      stepped          <= 1'b0;
      bending          <= 1'b0;
      correcting       <= 1'b0;
      correction       <= '0;
      correction_adds  <= 1'b0;
      low_scaled       <= '0;
      high_scaled      <= '0;
      low_shift        <= '0;
      high_shift       <= '0;
      scale_steps      <= '0;
      measured_frequency <= '0;
      setting          <= '0;
      icp              <= ICP_RESET;
      reach_low        <= '0;
      reach_high       <= '1;
      missed           <= 1'b0;
      divide_start     <= 1'b0;
      busy             <= 1'b0;
      done             <= 1'b0;
    end else begin
      divide_start <= 1'b0;
      done         <= 1'b0;

      case (phase)
        IDLE: begin
          if (start) begin
            busy    <= 1'b1;
            stepped <= 1'b0;
            bending <= 1'b0;
            missed  <= 1'b0;
            timer   <= 16'(SETTLE_CYCLES);
            phase   <= SETTLE;
            if (setting_override_enable) begin
              setting          <= setting_override;
              measured_frequency <= frequency;
              level            <= VLO;
            end else begin
              setting          <= '0;
              measured_frequency <= midpoint;
              level            <= VMID;
            end
            // both presets leave no counts, so every ratio counts as reached
            if (setting_override_enable && icp_override_enable) begin
              icp        <= icp_override;
              reach_low  <= '0;
              reach_high <= '1;
              phase      <= FINISH;
            end
          end
        end

        // filter forced, divider at its ratio
        SETTLE: begin
          if (timer != 0) begin
            timer <= timer - 1'b1;
          end else if (frequency_loaded) begin
            window_start <= div_count;
            total        <= '0;
            timer        <= 16'(level == VMID && !bending ? SEARCH_WINDOW - 1 : SLOPE_WINDOW - 1);
            phase        <= COUNT;
          end
        end

        COUNT: begin
          if (timer == 16'(SUB_WINDOW)) begin
            total        <= count_sum;
            window_start <= div_count;
          end
          if (timer != 0) begin
            timer <= timer - 1'b1;
          end else begin
            measured <= count_sum[COUNT_WIDTH-1:0];
            if (bending)           phase <= BEND;
            else if (level == VMID) phase <= SCAN;
            else if (level == VLO) phase <= CHECK;
            else                   phase <= SCALE;
            if (level == VLO)  low_count    <= count_sum;
            if (level == VMID) middle_count <= count_sum;
            if (level == VHI)  high_count   <= count_sum;
            low_shift   <= level == VLO ? count_sum : low_count;
            high_shift  <= count_sum;
            low_scaled  <= '0;
            high_scaled <= '0;
            scale_steps <= 4'(SLOPE_WIDTH);
          end
        end

        // count times N_prog, or position times 2 bend, one bit a cycle from the bottom
        SCALE: begin
          low_scaled  <= {low_partial, low_scaled[SLOPE_WIDTH-1:1]};
          high_scaled <= {high_partial, high_scaled[SLOPE_WIDTH-1:1]};
          low_shift   <= low_shift >> 1;
          high_shift  <= high_shift >> 1;
          scale_steps <= scale_steps - 1'b1;
          if (scale_steps == 1 && bending) begin
            correcting   <= 1'b1;
            divide_start <= 1'b1;
            phase        <= DIVIDE;
          end else if (scale_steps == 1) begin
            phase <= CHECK;
          end
        end

        // settings in order of frequency, from the lowest upwards
        SCAN: begin
          timer <= 16'(SETTLE_CYCLES);
          phase <= SETTLE;
          if (measured >= COUNT_WIDTH'(SEARCH_WINDOW) || setting == 6'd63) begin
            if (setting != 0 && measured >= COUNT_WIDTH'(SEARCH_WINDOW)
                && COUNT_WIDTH'(SEARCH_WINDOW) - previous < measured - COUNT_WIDTH'(SEARCH_WINDOW))
              setting <= setting - 1'b1;
            measured_frequency <= frequency;
            level            <= VLO;
          end else begin
            previous <= measured;
            setting  <= setting + 1'b1;
          end
        end

        // both frequencies between the Vlo and Vhi counts, else one setting more
        CHECK: begin
          timer <= 16'(SETTLE_CYCLES);
          if (level != VLO) begin
            reach_low  <= 26'(low_scaled >> WINDOW_SHIFT);
            reach_high <= 26'(high_scaled >> WINDOW_SHIFT);
            missed     <= high_count < SLOPE_WIDTH'(SLOPE_WINDOW) || low_count > SLOPE_WIDTH'(SLOPE_WINDOW);
          end
          if (level == VLO) begin
            level <= VHI;
            phase <= SETTLE;
          end else if (!stepped && !setting_override_enable && above && setting != 6'd63) begin
            stepped <= 1'b1;
            setting <= setting + 1'b1;
            level   <= VLO;
            phase   <= SETTLE;
          end else if (!stepped && !setting_override_enable && below && setting != 6'd0) begin
            stepped <= 1'b1;
            setting <= setting - 1'b1;
            level   <= VLO;
            phase   <= SETTLE;
          end else if (icp_override_enable) begin
            icp   <= icp_override;
            phase <= FINISH;
          end else if (high_count <= low_count) begin
            icp   <= 7'd127;
            phase <= FINISH;
          end else begin
            bending <= 1'b1;
            level   <= VMID;
            phase   <= SETTLE;
          end
        end

        // middle count in; a middle count outside the ends keeps the chord
        BEND: begin
          correction      <= '0;
          correction_adds <= steeper;
          low_shift       <= position;
          low_scaled      <= '0;
          scale_steps     <= 4'(SLOPE_WIDTH);
          if (lower_rise[SLOPE_WIDTH] || upper_rise[SLOPE_WIDTH] || lower_rise == 0 || upper_rise == 0) begin
            correcting   <= 1'b0;
            divide_start <= 1'b1;
            phase        <= DIVIDE;
          end else begin
            phase <= SCALE;
          end
        end

        DIVIDE: begin
          if (divide_done && correcting) begin
            correction <= quotient[BEND_WIDTH-1:0];
            correcting <= 1'b0;
            phase      <= CORRECT;
          end else if (divide_done) begin
            icp   <= rounded;
            phase <= FINISH;
          end
        end

        // a slope that the correction takes to zero or below gets the largest code
        CORRECT: begin
          if (slope <= 0) begin
            icp   <= 7'd127;
            phase <= FINISH;
          end else begin
            divide_start <= 1'b1;
            phase        <= DIVIDE;
          end
        end

        FINISH: begin
          busy  <= 1'b0;
          done  <= 1'b1;
          phase <= IDLE;
        end

        default: phase <= IDLE;
      endcase
    end
  end

  assign vforce           = busy ? level : VMID;
  assign search_frequency = busy ? measured_frequency : frequency;

endmodule

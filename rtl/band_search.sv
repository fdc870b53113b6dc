module band_search #(
  parameter int          SETTLE_CYCLES = 16,
  parameter int          SEARCH_WINDOW = 128,
  parameter int          SLOPE_WINDOW  = 1024,
  parameter int          COUNT_WIDTH   = 12,
  parameter logic [19:0] X_CAL         = 20'h80001,
  parameter real         UNIT          = 0.5e-6,
  parameter real         GAIN          = 2.0,
  parameter real         DESIGN        = 2000.0,
  parameter real         SPAN          = 0.5,
  parameter real         REFERENCE     = 125.0e6,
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
  output logic                   done
);

  // Icp Kvco / N = DESIGN with Kvco / N = (high - low) REFERENCE / (SLOPE_WINDOW SPAN),
  // so the pump code is PUMP_NUMERATOR / (2 (high - low)) rounded
  localparam longint PUMP_NUMERATOR = longint'(2.0 * DESIGN * SLOPE_WINDOW * SPAN / (GAIN * UNIT * REFERENCE) + 0.5);
  localparam int     NUMERATOR_WIDTH = 20;

  localparam logic [1:0] VLO  = 2'd1;
  localparam logic [1:0] VMID = 2'd2;
  localparam logic [1:0] VHI  = 2'd3;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, SCAN, SCALE, CHECK, DIVIDE, FINISH} phase_t;

  phase_t                 phase;
  logic [1:0]             level;
  logic [15:0]            timer;
  logic [COUNT_WIDTH-1:0] window_start;
  logic [COUNT_WIDTH-1:0] measured;
  logic [COUNT_WIDTH-1:0] previous;
  logic [COUNT_WIDTH-1:0] low_count;
  logic [COUNT_WIDTH-1:0] high_count;
  logic                   stepped;
  logic [24:0]            calibration;
  logic [24:0]            midpoint;
  logic [25:0]            sum;
  logic [COUNT_WIDTH-1:0] slope;
  logic                   above;
  logic                   below;
  logic                   divide_start;
  logic                   divide_done;
  logic [NUMERATOR_WIDTH-1:0] quotient;
  logic [COUNT_WIDTH-1:0] divisor;
  logic [6:0]             rounded;
  logic [COUNT_WIDTH+24:0] low_scaled;
  logic [COUNT_WIDTH+24:0] high_scaled;
  logic [COUNT_WIDTH-1:0]  low_shift;
  logic [COUNT_WIDTH-1:0]  high_shift;
  logic [3:0]              scale_steps;
  logic [COUNT_WIDTH+24:0] target_scaled;
  logic [25:0]             low_partial;
  logic [25:0]             high_partial;
  logic [24:0]            measured_frequency;

  assign calibration = {frequency[24:20], X_CAL};
  assign sum         = {1'b0, frequency} + {1'b0, calibration};
  assign midpoint    = sum[25:1];
  assign slope       = high_count - low_count;

  // the slope counts run with the divider at the programmed ratio, so the
  // calibration frequency is compared as low N_prog <= W N_cal <= high N_prog
  assign low_partial   = {1'b0, low_scaled[COUNT_WIDTH+24:COUNT_WIDTH]} + (low_shift[0] ? {1'b0, frequency} : '0);
  assign high_partial  = {1'b0, high_scaled[COUNT_WIDTH+24:COUNT_WIDTH]} + (high_shift[0] ? {1'b0, frequency} : '0);
  assign target_scaled = (COUNT_WIDTH + 25)'(calibration) * SLOPE_WINDOW;
  assign above = high_count < COUNT_WIDTH'(SLOPE_WINDOW) || high_scaled < target_scaled;
  assign below = low_count > COUNT_WIDTH'(SLOPE_WINDOW) || low_scaled > target_scaled;

  // pump code
  assign divisor = slope << 1;

  serial_divider #(
    .DIVIDEND_WIDTH (NUMERATOR_WIDTH + COUNT_WIDTH),
    .DIVISOR_WIDTH  (COUNT_WIDTH),
    .QUOTIENT_WIDTH (NUMERATOR_WIDTH)
  ) pump_divider (
    .clk      (ref_clk),
    .rst_n,
    .start    (divide_start),
    .dividend ({COUNT_WIDTH'(0), NUMERATOR_WIDTH'(PUMP_NUMERATOR) + NUMERATOR_WIDTH'(slope)}),
    .divisor  (divisor),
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
      measured         <= '0;
      previous         <= '0;
      low_count        <= '0;
      high_count       <= '0;
      stepped          <= 1'b0;
      low_scaled       <= '0;
      high_scaled      <= '0;
      low_shift        <= '0;
      high_shift       <= '0;
      scale_steps      <= '0;
      measured_frequency <= '0;
      setting          <= '0;
      icp              <= ICP_RESET;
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
            if (setting_override_enable && icp_override_enable) begin
              icp   <= icp_override;
              phase <= FINISH;
            end
          end
        end

        // filter forced, divider at its ratio
        SETTLE: begin
          if (timer != 0) begin
            timer <= timer - 1'b1;
          end else if (frequency_loaded) begin
            window_start <= div_count;
            timer        <= 16'(level == VMID ? SEARCH_WINDOW - 1 : SLOPE_WINDOW - 1);
            phase        <= COUNT;
          end
        end

        COUNT: begin
          if (timer != 0) begin
            timer <= timer - 1'b1;
          end else begin
            measured <= div_count - window_start;
            if (level == VMID)     phase <= SCAN;
            else if (level == VLO) phase <= CHECK;
            else                   phase <= SCALE;
            if (level == VLO) low_count  <= div_count - window_start;
            if (level == VHI) high_count <= div_count - window_start;
            low_shift   <= level == VLO ? div_count - window_start : low_count;
            high_shift  <= div_count - window_start;
            low_scaled  <= '0;
            high_scaled <= '0;
            scale_steps <= 4'(COUNT_WIDTH);
          end
        end

        // count times N_prog, one count bit a cycle from the bottom
        SCALE: begin
          low_scaled  <= {low_partial, low_scaled[COUNT_WIDTH-1:1]};
          high_scaled <= {high_partial, high_scaled[COUNT_WIDTH-1:1]};
          low_shift   <= low_shift >> 1;
          high_shift  <= high_shift >> 1;
          scale_steps <= scale_steps - 1'b1;
          if (scale_steps == 1) phase <= CHECK;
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
            divide_start <= 1'b1;
            phase        <= DIVIDE;
          end
        end

        DIVIDE: begin
          if (divide_done) begin
            icp   <= rounded;
            phase <= FINISH;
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

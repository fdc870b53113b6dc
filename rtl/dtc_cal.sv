module dtc_cal #(
  parameter logic [24:0] FREQUENCY_RESET = {5'd28, 20'h80001},
  parameter logic [27:0] GAIN_RESET      = 28'd32768000,
  parameter int          RATIO_MIN       = 190,
  parameter int          RATIO_MAX       = 520,
  parameter int          LIMIT_UPDATES   = 1024,
  parameter int          QUIET_UPDATES   = 4096,
  parameter int          TRIM_SETTLE     = 512,
  parameter int          TRIM_THRESHOLD  = 32,
  parameter int          STEP_SHIFT      = 5,
  parameter int          MEAN_SHIFT      = 8,
  parameter int          GEAR_START      = 3,
  parameter int          WINDOW_UPDATES  = 256,
  parameter int          BALANCE_LIMIT   = 32,
  parameter int          FOREGROUND_LIMIT = 16384
) (
  input  logic               div_clk,
  input  logic               rst_n,
  input  logic               early,

  input  logic               dtc_enable,
  input  logic               dither_enable,
  input  logic               modulator_dither_enable,
  input  logic               fallback_request,
  input  logic [1:0]         trim_mode,
  input  logic [27:0]        gain_preset,

  input  logic               frequency_request,
  input  logic [24:0]        frequency_hold,
  output logic               frequency_acknowledge,

  input  logic signed [20:0] residue,
  input  logic [14:0]        complement,
  output logic [4:0]         nint,
  output logic [19:0]        frac,
  output logic               modulator_dither,
  output logic [9:0]         code,
  output logic               bypass,
  output logic [4:0]         samp_trim,
  output logic [27:0]        gain,
  output logic               failed
);

  localparam int RATIO_WIDTH = 30;
  localparam logic [RATIO_WIDTH-1:0] LOWEST  = RATIO_WIDTH'(RATIO_MIN) << 18;
  localparam logic [RATIO_WIDTH-1:0] HIGHEST = RATIO_WIDTH'(RATIO_MAX) << 18;
  localparam logic [RATIO_WIDTH-1:0] NEAR    = RATIO_WIDTH'(1) << 18;

  localparam logic [1:0] TRIM_FOREGROUND = 2'd1;
  localparam logic [1:0] TRIM_BACKGROUND = 2'd2;
  localparam logic [1:0] TRIM_PRESET     = 2'd3;

  typedef enum logic [2:0] {IDLE, MULTIPLY, DIVIDE, COMMIT} engine_t;
  typedef enum logic [1:0] {READ, LOAD, RESCALE} operation_t;

  // quasi-static controls from ref_clk
  logic [1:0]  dtc_enable_sync, dither_sync, modulator_dither_sync, fallback_sync, request_sync;
  logic [27:0] preset_sync [2];
  logic [1:0]  mode_sync [2];
  logic [1:0]  mode;
  logic [1:0]  mode_previous;
  logic        offset_pending;
  logic        loading_offset;
  logic        read_turn;

  // ratio G/N in Q12.18 and the arithmetic that keeps G = R N
  logic [RATIO_WIDTH-1:0] ratio;
  engine_t                engine;
  operation_t             operation;
  logic [RATIO_WIDTH-1:0] multiplicand;
  logic [24:0]            multiplier;
  logic [RATIO_WIDTH-1:0] upper;
  logic [4:0]             steps;
  logic                   upper_half;
  logic [15:0]            low_sum;
  logic [14:0]            low_held;
  logic                   low_carry;
  logic [15:0]            high_sum;
  logic [28:0]            product_gain;
  logic [27:0]            dividend_gain;
  logic                   divide_start;
  logic                   divide_done;
  logic [RATIO_WIDTH-1:0] quotient;
  logic [RATIO_WIDTH-1:0] bounded;
  logic [27:0]            offset_gain;

  // trim
  logic                   early_sampled;
  logic                   early_aligned;
  logic                   early_previous;
  logic signed [20:0]     residue_delayed [2];
  logic signed [20:0]     mean;
  logic signed [21:0]     regressor;
  logic signed [RATIO_WIDTH+1:0] step;
  logic signed [RATIO_WIDTH+1:0] updated;
  logic                   trimming;
  logic                   adapting;
  logic [9:0]             settle_count;
  logic signed [6:0]      balance;
  logic [10:0]            limit_count;
  logic [12:0]            quiet_count;
  logic                   toggled;

  // foreground
  logic                   foreground_start;
  logic                   calibrating;
  logic                   rescale_wanted;
  logic [1:0]             gear;
  logic                   large_regressor;
  logic [7:0]             window_count;
  logic signed [9:0]      drift;
  logic signed [9:0]      drift_next;
  logic [14:0]            foreground_count;

  // sampler output, valid from one DTC edge to the next, taken on the rising edge
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) early_sampled <= 1'b0;
    else        early_sampled <= early;
  end

  always_ff @(negedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      dtc_enable_sync       <= '0;
      dither_sync           <= '0;
      modulator_dither_sync <= '0;
      preset_sync[0]        <= GAIN_RESET;
      preset_sync[1]        <= GAIN_RESET;
      fallback_sync         <= '0;
      request_sync          <= '0;
      mode_sync[0]          <= '0;
      mode_sync[1]          <= '0;
    end else begin
      dtc_enable_sync       <= {dtc_enable_sync[0], dtc_enable};
      dither_sync           <= {dither_sync[0], dither_enable};
      modulator_dither_sync <= {modulator_dither_sync[0], modulator_dither_enable};
      preset_sync[0]        <= gain_preset;
      preset_sync[1]        <= preset_sync[0];
      fallback_sync         <= {fallback_sync[0], fallback_request};
      request_sync          <= {request_sync[0], frequency_request};
      mode_sync[0]          <= trim_mode;
      mode_sync[1]          <= mode_sync[0];
    end
  end

  assign mode             = mode_sync[1];
  assign modulator_dither = modulator_dither_sync[1];

  // engine: G = R N by shift and add, R = G / N by the serial divider
  // least significant multiplier bit first, so the adder spans the ratio alone and
  // the bits shifted out below G's fraction are dropped; each step adds its low
  // half and then its high half, to keep the carry chain short
  assign low_sum      = {1'b0, upper[14:0]} + (multiplier[0] ? {1'b0, multiplicand[14:0]} : 16'd0);
  assign high_sum     = {1'b0, upper[29:15]} + (multiplier[0] ? {1'b0, multiplicand[29:15]} : 16'd0)
                        + 16'(low_carry);
  assign product_gain = upper[29:1];
  assign offset_gain  = preset_sync[1] + (preset_sync[1] >> 4) + (preset_sync[1] >> 5);
  assign bounded      = quotient < LOWEST ? LOWEST : quotient > HIGHEST ? HIGHEST : quotient;

  serial_divider #(
    .DIVIDEND_WIDTH (54),
    .DIVISOR_WIDTH  (25),
    .QUOTIENT_WIDTH (RATIO_WIDTH)
  ) ratio_divider (
    .clk      (!div_clk),
    .rst_n,
    .start    (divide_start),
    .dividend ({dividend_gain, 26'd0}),
    .divisor  (operation == LOAD ? {nint, frac} : frequency_hold),
    .quotient,
    .busy     (),
    .done     (divide_done)
  );

  // trim: sign-LMS on the mean-free residue, sampler centred by its own sign loop
  assign trimming  = (mode == TRIM_FOREGROUND || mode == TRIM_BACKGROUND) && !bypass && !failed;
  assign adapting  = trimming && settle_count == 0 && operation != RESCALE;
  assign regressor = 22'(residue_delayed[1]) - 22'(mean);
  assign updated   = early_aligned ? $signed({2'b00, ratio}) + step : $signed({2'b00, ratio}) - step;

  // the calibration ratio stays until the foreground trim ends, so a new ratio waits
  assign foreground_start = mode == TRIM_FOREGROUND && mode_previous != TRIM_FOREGROUND;
  assign rescale_wanted   = request_sync[1] != frequency_acknowledge && !calibrating;

  // +1 for each update on a large regressor that raises G, -1 for one that lowers G
  assign drift_next = !large_regressor ? drift : (early_aligned ^ step[RATIO_WIDTH+1]) ? drift + 1'b1 : drift - 1'b1;

  always_ff @(negedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      nint                  <= FREQUENCY_RESET[24:20];
      frac                  <= FREQUENCY_RESET[19:0];
      frequency_acknowledge <= 1'b0;
      ratio                 <= RATIO_WIDTH'((longint'(GAIN_RESET) << 26) / longint'(FREQUENCY_RESET));
      engine                <= IDLE;
      operation             <= READ;
      multiplicand          <= '0;
      multiplier            <= '0;
      upper                 <= '0;
      steps                 <= '0;
      upper_half            <= 1'b0;
      low_held              <= '0;
      low_carry             <= 1'b0;
      dividend_gain         <= '0;
      divide_start          <= 1'b0;
      gain                  <= GAIN_RESET;
      offset_pending        <= 1'b0;
      loading_offset        <= 1'b0;
      read_turn             <= 1'b0;
      mode_previous         <= '0;
      residue_delayed[0]    <= '0;
      residue_delayed[1]    <= '0;
      step                  <= '0;
      large_regressor       <= 1'b0;
      early_aligned         <= 1'b0;
      mean                  <= '0;
      settle_count          <= '0;
      balance               <= '0;
      samp_trim             <= 5'd16;
      early_previous        <= 1'b0;
      limit_count           <= '0;
      quiet_count           <= '0;
      toggled               <= 1'b0;
      calibrating           <= 1'b0;
      gear                  <= '0;
      window_count          <= '0;
      drift                 <= '0;
      foreground_count      <= '0;
      failed                <= 1'b0;
    end else begin
      divide_start <= 1'b0;

      case (engine)
        IDLE: begin
          read_turn <= !read_turn;
          if (!rescale_wanted && (offset_pending || (mode == TRIM_PRESET && !read_turn))) begin
            operation      <= LOAD;
            loading_offset <= offset_pending;
            dividend_gain  <= offset_pending ? offset_gain : preset_sync[1];
            divide_start  <= 1'b1;
            engine        <= DIVIDE;
          end else begin
            if (rescale_wanted) operation <= RESCALE;
            else                operation <= READ;
            multiplicand <= ratio;
            multiplier   <= {nint, frac};
            upper        <= '0;
            steps        <= 5'd25;
            upper_half   <= 1'b0;
            engine       <= MULTIPLY;
          end
        end

        MULTIPLY: begin
          upper_half <= !upper_half;
          if (!upper_half) begin
            low_held  <= low_sum[14:0];
            low_carry <= low_sum[15];
          end else begin
            upper      <= {high_sum, low_held[14:1]};
            multiplier <= multiplier >> 1;
            steps      <= steps - 1'b1;
            if (steps == 1) engine <= COMMIT;
          end
        end

        // a rescale keeps G across the new ratio, and the modulator takes
        // Nint and x on the same edge as the code path takes G/N
        COMMIT: begin
          if (operation == READ) begin
            gain   <= product_gain[28] ? '1 : product_gain[27:0];
            engine <= IDLE;
          end else begin
            dividend_gain <= product_gain[28] ? '1 : product_gain[27:0];
            divide_start  <= 1'b1;
            engine        <= DIVIDE;
          end
        end

        DIVIDE: begin
          if (divide_done) begin
            ratio  <= bounded;
            engine <= IDLE;
            if (operation == RESCALE) begin
              nint                  <= frequency_hold[24:20];
              frac                  <= frequency_hold[19:0];
              frequency_acknowledge <= request_sync[1];
            end
          end
        end

        default: engine <= IDLE;
      endcase

      // r - rbar delayed to the edge whose sign the sampler returned, which is
      // taken again here so that no trim path starts on the rising edge
      residue_delayed[0] <= residue;
      residue_delayed[1] <= residue_delayed[0];
      step               <= (RATIO_WIDTH+2)'(regressor >>> (2 + STEP_SHIFT - int'(gear)));
      large_regressor    <= regressor >= 22'sd131072 || regressor <= -22'sd131072;
      early_aligned      <= early_sampled;
      mean               <= mean + 21'((regressor >>> MEAN_SHIFT));

      mode_previous  <= mode;
      early_previous <= early_aligned;

      // the preset loads while the sequencer prepares, and once more with the
      // foreground offset as the foreground trim starts
      if (foreground_start)
        offset_pending <= 1'b1;
      else if (engine == DIVIDE && divide_done && operation == LOAD && loading_offset)
        offset_pending <= 1'b0;

      if (mode == TRIM_PRESET) begin
        failed      <= 1'b0;
        limit_count <= '0;
      end

      if (!trimming) begin
        balance      <= '0;
        settle_count <= 10'(TRIM_SETTLE);
        calibrating  <= 1'b0;
        gear         <= '0;
      end else begin
        if (settle_count != 0) settle_count <= settle_count - 1'b1;

        // sampler trim; a higher code delays the sampler's clock and makes early likelier
        if (balance == 7'(TRIM_THRESHOLD - 1) && early_aligned) begin
          balance <= '0;
          if (samp_trim != 0) samp_trim <= samp_trim - 1'b1;
        end else if (balance == -7'(TRIM_THRESHOLD - 1) && !early_aligned) begin
          balance <= '0;
          if (samp_trim != 5'd31) samp_trim <= samp_trim + 1'b1;
        end else begin
          balance <= early_aligned ? balance + 1'b1 : balance - 1'b1;
        end

        // G += mu sign(e) (r - rbar), e late positive, which the sampler reports as early
        if (adapting && !(engine == DIVIDE && divide_done)) begin
          // sign-LMS dithers about a limit, so within one unit of G/N counts as there
          if (updated <= $signed({2'b00, LOWEST}))       ratio <= LOWEST;
          else if (updated >= $signed({2'b00, HIGHEST})) ratio <= HIGHEST;
          else                                           ratio <= RATIO_WIDTH'(updated);
          if (updated <= $signed({2'b00, LOWEST + NEAR}) || updated >= $signed({2'b00, HIGHEST - NEAR}))
            limit_count <= limit_count + 1'b1;
          else
            limit_count <= '0;
          if (limit_count == 11'(LIMIT_UPDATES - 1)) failed <= 1'b1;
        end

        // a sampler that never changes fails only at the start of the foreground trim
        if (foreground_start) begin
          quiet_count <= '0;
          toggled     <= 1'b0;
        end else if (calibrating && quiet_count != 13'(QUIET_UPDATES)) begin
          quiet_count <= quiet_count + 1'b1;
          if (early_aligned != early_previous) toggled <= 1'b1;
          if (quiet_count == 13'(QUIET_UPDATES - 1) && !toggled && early_aligned == early_previous)
            failed <= 1'b1;
        end

        // foreground: larger steps first, each gear kept until a window of updates
        // leaves G where it was; it ends on a balanced window at the background step
        // once the sampler check is over, and fails if none comes within the limit
        if (foreground_start) begin
          calibrating      <= 1'b1;
          gear             <= 2'(GEAR_START);
          window_count     <= '0;
          drift            <= '0;
          foreground_count <= '0;
        end else if (calibrating) begin
          foreground_count <= foreground_count + 1'b1;
          if (foreground_count == 15'(FOREGROUND_LIMIT - 1)) failed <= 1'b1;
          if (adapting) begin
            window_count <= window_count + 1'b1;
            drift        <= drift_next;
            if (window_count == 8'(WINDOW_UPDATES - 1)) begin
              drift <= '0;
              if (drift_next <= $signed(10'(BALANCE_LIMIT)) && drift_next >= -$signed(10'(BALANCE_LIMIT))) begin
                if (gear != 0)                               gear        <= gear - 1'b1;
                else if (quiet_count == 13'(QUIET_UPDATES)) calibrating <= 1'b0;
              end
            end
          end
        end
      end
    end
  end

  dtc_code code_path (
    .div_clk,
    .rst_n,
    .ratio         (ratio[29:8]),
    .dither_enable (dither_sync[1]),
    .bypass_next   (!dtc_enable_sync[1] || fallback_sync[1] || failed),
    .complement,
    .code,
    .bypass
  );

endmodule

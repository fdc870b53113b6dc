module sequencer #(
  parameter int          BIAS_CYCLES       = 256,
  parameter int          FOREGROUND_HOLD   = 16,
  parameter int          RELOCK_CYCLES     = 2048,
  parameter logic [19:0] X_CAL             = 20'h80001,
  parameter logic [24:0] FREQUENCY_RESET   = {5'd28, 20'h80001}
) (
  input  logic        ref_clk,
  input  logic        rst_n,

  input  logic        enable,
  input  logic        dtc_enable,
  input  logic        lms_enable,
  input  logic        force_fallback,
  input  logic        gain_preset_valid,
  input  logic [24:0] frequency,

  input  logic        search_done,
  input  logic [24:0] search_frequency,
  input  logic        frequency_loaded,
  input  logic        detector_locked,
  input  logic        detector_lost,
  input  logic        calibration_failed,
  input  logic [25:0] reach_low,
  input  logic [25:0] reach_high,
  input  logic        search_missed,

  output logic [3:0]  state,
  output logic        search_start,
  output logic        searching,
  output logic [24:0] target,
  output logic        restart,
  output logic [1:0]  trim_mode,
  output logic        fallback_request,
  output logic        bias_en,
  output logic        lock,
  output logic        lock_lost,
  output logic        retune,
  output logic        search_failed
);

  localparam logic [3:0] IDLE       = 4'd0;
  localparam logic [3:0] BIAS       = 4'd1;
  localparam logic [3:0] SEARCH     = 4'd2;
  localparam logic [3:0] CLOSE      = 4'd3;
  localparam logic [3:0] FOREGROUND = 4'd4;
  localparam logic [3:0] LOAD       = 4'd5;
  localparam logic [3:0] RUN        = 4'd6;
  localparam logic [3:0] RELOCK     = 4'd7;
  localparam logic [3:0] FALLBACK   = 4'd8;

  localparam logic [1:0] TRIM_HOLD       = 2'd0;
  localparam logic [1:0] TRIM_FOREGROUND = 2'd1;
  localparam logic [1:0] TRIM_BACKGROUND = 2'd2;
  localparam logic [1:0] TRIM_PRESET     = 2'd3;

  logic [15:0] timer;
  logic        armed;
  logic        foreground;
  logic        trim_allowed;
  logic        give_up;
  logic        fallback_locked;
  logic        recovering;
  logic        relocked_alone;
  logic        recovered;
  logic [24:0] searched;
  logic        moved;
  logic        rerun;

  assign trim_allowed = dtc_enable && lms_enable;
  assign give_up      = calibration_failed || force_fallback;
  assign searching    = state == SEARCH;

  // a ratio written outside the counts of the kept setting, and a wait for lock that runs
  // out, start the search again
  assign moved = frequency != searched && ({1'b0, frequency} < reach_low || {1'b0, frequency} > reach_high);
  assign rerun = moved || (timer == 0 && (state == RELOCK || state == LOAD || (state == FALLBACK && !fallback_locked)))
                 || (detector_lost && relocked_alone && (state == RUN || state == FALLBACK));

  // the detector restarts once the ratio of the new mode is in use
  assign restart = !armed && frequency_loaded
                   && (state == CLOSE || state == LOAD || state == RELOCK || state == FALLBACK);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= IDLE;
      timer            <= '0;
      armed            <= 1'b0;
      foreground       <= 1'b0;
      target           <= FREQUENCY_RESET;
      search_start     <= 1'b0;
      trim_mode        <= TRIM_HOLD;
      fallback_request <= 1'b0;
      bias_en          <= 1'b0;
      lock             <= 1'b0;
      lock_lost        <= 1'b0;
      fallback_locked  <= 1'b0;
      recovering       <= 1'b0;
      relocked_alone   <= 1'b0;
      recovered        <= 1'b1;
      searched         <= FREQUENCY_RESET;
      retune           <= 1'b0;
      search_failed    <= 1'b0;
    end else begin
      search_start  <= 1'b0;
      lock_lost     <= 1'b0;
      retune        <= 1'b0;
      search_failed <= 1'b0;
      if (restart) armed <= 1'b1;

      if (!enable) begin
        state            <= IDLE;
        trim_mode        <= TRIM_PRESET;
        fallback_request <= 1'b0;
        bias_en          <= 1'b0;
        lock             <= 1'b0;
        recovering       <= 1'b0;
        relocked_alone   <= 1'b0;
        target           <= frequency;
      end else if (rerun && !give_up && (state == LOAD || state == RUN || state == RELOCK)
                   || rerun && state == FALLBACK) begin
        // search again, trim held
        lock           <= 1'b0;
        lock_lost      <= detector_lost && lock;
        relocked_alone <= 1'b0;
        retune         <= moved;
        trim_mode      <= TRIM_HOLD;
        searched       <= frequency;
        search_start   <= 1'b1;
        recovering     <= 1'b1;
        state          <= SEARCH;
      end else begin
        case (state)
          IDLE: begin
            bias_en      <= 1'b1;
            timer        <= 16'(BIAS_CYCLES);
            trim_mode    <= TRIM_PRESET;
            target       <= frequency;
            state        <= BIAS;
          end

          BIAS: begin
            if (timer != 0) timer <= timer - 1'b1;
            else begin
              search_start <= 1'b1;
              searched     <= frequency;
              state        <= SEARCH;
            end
          end

          SEARCH: begin
            target <= search_frequency;
            if (search_done) search_failed <= search_missed;
            if (search_done && recovering) begin
              recovering      <= 1'b0;
              recovered       <= 1'b1;
              target          <= frequency;
              armed           <= 1'b0;
              timer           <= 16'(RELOCK_CYCLES);
              fallback_locked <= 1'b0;
              state           <= fallback_request ? FALLBACK : RELOCK;
            end else if (search_done) begin
              foreground <= trim_allowed && !gain_preset_valid && !force_fallback;
              target     <= (trim_allowed && !gain_preset_valid && !force_fallback)
                            ? {frequency[24:20], X_CAL} : frequency;
              armed      <= 1'b0;
              timer      <= 16'(RELOCK_CYCLES);
              state      <= force_fallback ? FALLBACK : CLOSE;
              if (force_fallback) trim_mode <= TRIM_HOLD;
              fallback_request <= force_fallback;
              fallback_locked  <= 1'b0;
            end
          end

          // loop closed at the calibration ratio, or at the programmed one when the gain is preset
          CLOSE: begin
            target <= foreground ? {frequency[24:20], X_CAL} : frequency;
            if (force_fallback) begin
              trim_mode        <= TRIM_HOLD;
              target           <= frequency;
              armed            <= 1'b0;
              fallback_request <= 1'b1;
              fallback_locked  <= 1'b0;
              recovered        <= 1'b1;
              timer            <= 16'(RELOCK_CYCLES);
              state            <= FALLBACK;
            end else if (armed && !restart && detector_locked) begin
              if (foreground) begin
                trim_mode    <= TRIM_FOREGROUND;
                timer        <= 16'(FOREGROUND_HOLD);
                state        <= FOREGROUND;
              end else begin
                trim_mode <= trim_allowed ? TRIM_BACKGROUND : TRIM_HOLD;
                lock      <= 1'b1;
                state     <= RUN;
              end
            end else if (timer == 0) begin
              // no lock on the setting found, so the start-up search runs again
              search_start <= 1'b1;
              searched     <= frequency;
              state        <= SEARCH;
            end else begin
              timer <= timer - 1'b1;
            end
          end

          // dtc_cal takes the programmed ratio once its foreground trim has converged; the
          // calibration ratio is held for a few cycles first, so that the div_clk side
          // sees the foreground mode before the request
          FOREGROUND: begin
            target <= timer != 0 ? {frequency[24:20], X_CAL} : frequency;
            if (give_up) begin
              trim_mode        <= TRIM_HOLD;
              target           <= frequency;
              armed            <= 1'b0;
              fallback_request <= 1'b1;
              fallback_locked  <= 1'b0;
              recovered        <= 1'b1;
              timer            <= 16'(RELOCK_CYCLES);
              state            <= FALLBACK;
            end else if (timer != 0) begin
              timer <= timer - 1'b1;
            end else if (target == frequency && frequency_loaded) begin
              trim_mode <= TRIM_BACKGROUND;
              target    <= frequency;
              armed     <= 1'b0;
              timer     <= 16'(RELOCK_CYCLES);
              state     <= LOAD;
            end
          end

          // the pin waits for lock at the programmed ratio
          LOAD: begin
            target <= frequency;
            if (give_up) begin
              trim_mode        <= TRIM_HOLD;
              armed            <= 1'b0;
              fallback_request <= 1'b1;
              fallback_locked  <= 1'b0;
              recovered        <= 1'b1;
              timer            <= 16'(RELOCK_CYCLES);
              state            <= FALLBACK;
            end else if (armed && !restart && detector_locked) begin
              lock  <= 1'b1;
              state <= RUN;
            end else begin
              timer <= timer - 1'b1;
            end
          end

          // the trim holds from a loss until lock is back
          RUN, RELOCK: begin
            target <= frequency;
            if (give_up) begin
              // the detector keeps its lock across the switch, so the pin holds
              trim_mode        <= TRIM_HOLD;
              armed            <= 1'b1;
              fallback_request <= 1'b1;
              fallback_locked  <= state == RUN;
              state            <= FALLBACK;
            end else if (state == RUN && detector_lost) begin
              lock      <= 1'b0;
              lock_lost <= 1'b1;
              recovered <= 1'b0;
              trim_mode <= TRIM_HOLD;
              timer     <= 16'(RELOCK_CYCLES);
              state     <= RELOCK;
            end else if (state == RELOCK && armed && !restart && detector_locked) begin
              relocked_alone <= !recovered;
              lock           <= 1'b1;
              trim_mode      <= trim_allowed ? TRIM_BACKGROUND : TRIM_HOLD;
              state          <= RUN;
            end else if (state == RELOCK) begin
              timer <= timer - 1'b1;
            end
          end

          FALLBACK: begin
            target <= frequency;
            if (fallback_locked && detector_lost) begin
              fallback_locked <= 1'b0;
              lock            <= 1'b0;
              lock_lost       <= 1'b1;
              recovered       <= 1'b0;
              timer           <= 16'(RELOCK_CYCLES);
            end else if (!fallback_locked && armed && !restart && detector_locked) begin
              relocked_alone  <= !recovered;
              fallback_locked <= 1'b1;
              lock            <= 1'b1;
            end else if (!fallback_locked) begin
              timer <= timer - 1'b1;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule

module gaitsynth_logic (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic [5:0]  paddr,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  input  logic        early,
  output logic [3:0]  p,
  output logic [9:0]  code,
  output logic        bypass,
  output logic [2:0]  band,
  output logic [2:0]  bank,
  output logic [3:0]  track,
  input  logic        win_lo,
  input  logic        win_hi,
  output logic [6:0]  icp,
  output logic [4:0]  samp_trim,
  output logic [1:0]  vforce,
  output logic        bias_en,
  output logic        lock,
  output logic        fallback
);

  localparam logic [24:0] FREQUENCY_RESET = {5'd28, 20'h80001};
  localparam logic [27:0] GAIN_RESET      = 28'd32768000;
  localparam logic [19:0] X_CAL           = 20'h80001;
  localparam int          COUNT_WIDTH     = 12;

  // pump code rule, the constants of the pump's own model: unit current, PFD and pump gain
  // near lock per ampere, and the loop gain Icp_eff Kvco / N in A Hz/V
  localparam real PUMP_UNIT   = 0.573e-6;
  localparam real PUMP_GAIN   = 2.41;
  localparam real PUMP_DESIGN = 2500.0;

  logic ref_rst_n;
  logic div_rst_n;

  logic        enable, dither_enable, dtc_enable, lms_enable, force_fallback;
  logic        code_dither_enable, gain_preset_valid, track_enable;
  logic [24:0] frequency;
  logic [5:0]  setting_override;
  logic        setting_override_enable;
  logic [6:0]  icp_override;
  logic        icp_override_enable;
  logic [27:0] gain_preset;

  logic [3:0]  state;
  logic        search_start, searching, search_busy, search_done;
  logic [24:0] search_frequency;
  logic [24:0] target;
  logic        restart;
  logic [1:0]  trim_mode;
  logic        fallback_request;
  logic        lock_lost;
  logic        retune;
  logic        search_failed;
  logic [25:0] reach_low;
  logic [25:0] reach_high;
  logic        search_missed;
  logic [1:0]  search_vforce;
  logic [5:0]  setting;

  logic [24:0] frequency_hold;
  logic        frequency_request, frequency_acknowledge, frequency_loaded;
  logic [COUNT_WIDTH-1:0] div_count;
  logic        detector_locked, detector_lost;

  logic [4:0]         nint;
  logic [19:0]        frac;
  logic signed [20:0] residue;
  logic [14:0]        complement;
  logic [27:0]        gain;
  logic               failed;
  logic               modulator_dither;
  logic [32:0]        readback;
  logic [1:0]         failed_sync;
  logic [1:0]         bypass_sync;

  reset_sync #(.NEGEDGE(1'b0)) ref_reset (.clk(ref_clk), .rst_n, .synced_n(ref_rst_n));
  reset_sync #(.NEGEDGE(1'b1)) div_reset (.clk(div_clk), .rst_n, .synced_n(div_rst_n));

  // ref_clk domain
  regs #(
    .FREQUENCY_RESET (FREQUENCY_RESET),
    .GAIN_RESET      (GAIN_RESET)
  ) registers (
    .ref_clk,
    .rst_n               (ref_rst_n),
    .paddr,
    .psel,
    .penable,
    .pwrite,
    .pwdata,
    .prdata,
    .pready,
    .enable,
    .dither_enable,
    .dtc_enable,
    .lms_enable,
    .force_fallback,
    .code_dither_enable,
    .gain_preset_valid,
    .track_enable,
    .frequency,
    .setting_override,
    .setting_override_enable,
    .icp_override,
    .icp_override_enable,
    .gain_preset,
    .lock,
    .lock_lost,
    .retune,
    .search_failed,
    .calibration_failed  (failed_sync[1]),
    .fallback,
    .state,
    .setting,
    .icp,
    .track,
    .gain                (readback[32:5]),
    .samp_trim           (readback[4:0])
  );

  sequencer #(
    .X_CAL           (X_CAL),
    .FREQUENCY_RESET (FREQUENCY_RESET)
  ) sequence_control (
    .ref_clk,
    .rst_n              (ref_rst_n),
    .enable,
    .dtc_enable,
    .lms_enable,
    .force_fallback,
    .gain_preset_valid,
    .frequency,
    .search_done,
    .search_frequency,
    .frequency_loaded,
    .detector_locked,
    .detector_lost,
    .calibration_failed (failed_sync[1]),
    .reach_low,
    .reach_high,
    .search_missed,
    .state,
    .search_start,
    .searching,
    .target,
    .restart,
    .trim_mode,
    .fallback_request,
    .bias_en,
    .lock,
    .lock_lost,
    .retune,
    .search_failed
  );

  band_search #(
    .COUNT_WIDTH (COUNT_WIDTH),
    .X_CAL       (X_CAL),
    .UNIT        (PUMP_UNIT),
    .GAIN        (PUMP_GAIN),
    .DESIGN      (PUMP_DESIGN)
  ) search (
    .ref_clk,
    .rst_n                   (ref_rst_n),
    .start                   (search_start),
    .frequency,
    .setting_override_enable,
    .setting_override,
    .icp_override_enable,
    .icp_override,
    .frequency_loaded,
    .div_count,
    .search_frequency,
    .vforce                  (search_vforce),
    .setting,
    .icp,
    .busy                    (search_busy),
    .done                    (search_done),
    .reach_low,
    .reach_high,
    .missed                  (search_missed)
  );

  lock_detect #(
    .COUNT_WIDTH (COUNT_WIDTH)
  ) detector (
    .ref_clk,
    .rst_n     (ref_rst_n),
    .restart,
    .div_count,
    .locked    (detector_locked),
    .lost      (detector_lost)
  );

  // trim steps with the pin high, in run and in fallback
  vctrl_track tracking (
    .ref_clk,
    .rst_n  (ref_rst_n),
    .win_lo,
    .win_hi,
    .enable (track_enable && lock),
    .centre (search_start),
    .track
  );

  frequency_handshake #(
    .FREQUENCY_RESET (FREQUENCY_RESET)
  ) frequency_crossing (
    .ref_clk,
    .rst_n       (ref_rst_n),
    .target      (search_busy ? search_frequency : target),
    .acknowledge (frequency_acknowledge),
    .hold        (frequency_hold),
    .request     (frequency_request),
    .loaded      (frequency_loaded)
  );

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      failed_sync <= '0;
      bypass_sync <= 2'b11;
    end else begin
      failed_sync <= {failed_sync[0], failed};
      bypass_sync <= {bypass_sync[0], bypass};
    end
  end

  assign fallback = bypass_sync[1];
  assign vforce   = state == 4'd0 || state == 4'd1 ? 2'd2 : searching ? search_vforce : 2'd0;
  assign {bank, band} = setting;

  // crossings
  count_cdc #(
    .WIDTH (COUNT_WIDTH)
  ) count_crossing (
    .div_clk,
    .div_rst_n,
    .ref_clk,
    .ref_rst_n,
    .count     (div_count)
  );

  readback_cdc #(
    .WIDTH (33)
  ) readback_crossing (
    .div_clk,
    .div_rst_n,
    .div_value ({gain, samp_trim}),
    .ref_clk,
    .ref_rst_n,
    .ref_value (readback)
  );

  // div_clk domain
  mash11 modulator (
    .div_clk,
    .rst_n         (div_rst_n),
    .nint,
    .frac,
    .dither_enable (modulator_dither),
    .p,
    .residue,
    .complement
  );

  dtc_cal calibration (
    .div_clk,
    .rst_n            (div_rst_n),
    .early,
    .dtc_enable,
    .dither_enable    (code_dither_enable),
    .modulator_dither_enable (dither_enable),
    .fallback_request,
    .trim_mode,
    .gain_preset,
    .frequency_request,
    .frequency_hold,
    .frequency_acknowledge,
    .residue,
    .complement,
    .nint,
    .frac,
    .modulator_dither,
    .code,
    .bypass,
    .samp_trim,
    .gain,
    .failed
  );

endmodule

module regs #(
  parameter logic [7:0]  CONTROL_RESET   = 8'b10001101,
  parameter logic [24:0] FREQUENCY_RESET = {5'd28, 20'h80001},
  parameter logic [24:0] FREQUENCY_MIN   = 25'd23488103,
  parameter logic [24:0] FREQUENCY_MAX   = 25'd30198988,
  parameter logic [27:0] GAIN_RESET      = 28'd32768000
) (
  input  logic        ref_clk,
  input  logic        rst_n,

  input  logic [5:0]  paddr,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,

  output logic        enable,
  output logic        dither_enable,
  output logic        dtc_enable,
  output logic        lms_enable,
  output logic        force_fallback,
  output logic        code_dither_enable,
  output logic        gain_preset_valid,
  output logic        track_enable,
  output logic [24:0] frequency,
  output logic [5:0]  setting_override,
  output logic        setting_override_enable,
  output logic [6:0]  icp_override,
  output logic        icp_override_enable,
  output logic [27:0] gain_preset,

  input  logic        lock,
  input  logic        lock_lost,
  input  logic        retune,
  input  logic        search_failed,
  input  logic        calibration_failed,
  input  logic        fallback,
  input  logic [3:0]  state,
  input  logic [5:0]  setting,
  input  logic [6:0]  icp,
  input  logic [3:0]  track,
  input  logic [27:0] gain,
  input  logic [4:0]  samp_trim
);

  localparam logic [3:0] CONTROL   = 4'h0;
  localparam logic [3:0] FREQUENCY = 4'h1;
  localparam logic [3:0] OVERRIDE  = 4'h2;
  localparam logic [3:0] STATUS    = 4'h3;
  localparam logic [3:0] GAIN      = 4'h4;
  localparam logic [3:0] TRIM      = 4'h5;
  localparam logic [3:0] PRESET    = 4'h6;

  logic [3:0] word;
  logic       write;
  logic       lock_lost_seen;
  logic       retune_seen;
  logic       search_failed_seen;
  logic       refused;
  logic [7:0] control;

  assign word   = paddr[5:2];
  assign write  = psel && penable && pwrite;
  assign pready = 1'b1;

  assign {track_enable, gain_preset_valid, code_dither_enable, force_fallback, lms_enable, dtc_enable,
          dither_enable, enable} = control;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      control                 <= CONTROL_RESET;
      frequency               <= FREQUENCY_RESET;
      setting_override        <= '0;
      setting_override_enable <= 1'b0;
      icp_override            <= '0;
      icp_override_enable     <= 1'b0;
      gain_preset             <= GAIN_RESET;
      lock_lost_seen          <= 1'b0;
      retune_seen             <= 1'b0;
      search_failed_seen      <= 1'b0;
      refused                 <= 1'b0;
    end else begin
      if (lock_lost)     lock_lost_seen     <= 1'b1;
      if (retune)        retune_seen        <= 1'b1;
      if (search_failed) search_failed_seen <= 1'b1;

      if (write) begin
        case (word)
          CONTROL: control <= pwdata[7:0];

          // a ratio outside 22.4 to 28.8 is refused and the loop keeps its frequency
          FREQUENCY: begin
            if (pwdata[24:0] < FREQUENCY_MIN || pwdata[24:0] > FREQUENCY_MAX) refused <= 1'b1;
            else                                                              frequency <= pwdata[24:0];
          end

          OVERRIDE: begin
            setting_override        <= pwdata[5:0];
            setting_override_enable <= pwdata[6];
            icp_override            <= pwdata[14:8];
            icp_override_enable     <= pwdata[15];
          end

          // write one to clear
          STATUS: begin
            if (pwdata[1] && !lock_lost)     lock_lost_seen     <= 1'b0;
            if (pwdata[4])                   refused            <= 1'b0;
            if (pwdata[5] && !retune)        retune_seen        <= 1'b0;
            if (pwdata[6] && !search_failed) search_failed_seen <= 1'b0;
          end

          GAIN, PRESET: gain_preset <= pwdata[27:0];
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    prdata = '0;
    case (word)
      CONTROL:   prdata[7:0]  = control;
      FREQUENCY: prdata[24:0] = frequency;
      OVERRIDE:  prdata[15:0] = {icp_override_enable, icp_override, 1'b0, setting_override_enable,
                                 setting_override};
      STATUS:    prdata       = {1'b0, icp, 2'b00, setting, track, state, 1'b0, search_failed_seen, retune_seen,
                                 refused, fallback, calibration_failed, lock_lost_seen, lock};
      GAIN:      prdata[27:0] = gain;
      TRIM:      prdata[4:0]  = samp_trim;
      PRESET:    prdata[27:0] = gain_preset;
      default:   prdata       = '0;
    endcase
  end

endmodule

// SystemVerilog in a .v file, because vlnggen finds its source by that ending
`include "logic_presets.vh"

// The library's shim shifts a 32-bit int by the bit index, so every output port
// stays under 32 bits. vlnggen lists the ports as Verilator's header orders them.
module logic_cosim (
  input  logic [4:0]  inputs,
  output logic [15:0] status,
  output logic [17:0] control,
  output logic [30:0] phase,
  output logic [19:0] used
);

  logic        ref_clk, div_clk, quarter, early, rst_n;
  logic        early_held;
  logic [5:0]  paddr;
  logic        psel, penable, pwrite;
  logic [31:0] pwdata, prdata;
  logic        pready;
  logic [3:0]  p;
  logic [9:0]  code;
  logic        bypass;
  logic [2:0]  band, bank;
  logic [3:0]  track;
  logic [6:0]  icp;
  logic [4:0]  samp_trim;
  logic [1:0]  vforce;
  logic        bias_en, lock, fallback;

  logic [7:0]  write_index;
  logic        writing, written;
  logic [3:0]  launched, counted;
  logic        closed, applied;
  logic signed [35:0] residue;
  logic [24:0] ratio_now, ratio_launched, ratio_counted;
  logic signed [35:0] residue_used;

  // d_cosim numbers the vector from its msb, so ref_clk is the first node
  assign {ref_clk, div_clk, quarter, early, rst_n} = inputs;

  // The model runs at one temperature and its oscillator has no trim, so the window inputs are
  // tied low and track stays at its reset code.
  gaitsynth_logic logic_top (
    .ref_clk, .div_clk, .rst_n,
    .paddr, .psel, .penable, .pwrite, .pwdata, .prdata, .pready,
    .early (early_held),
    .p, .code, .bypass, .band, .bank, .track, .win_lo (1'b0), .win_hi (1'b0),
    .icp, .samp_trim, .vforce, .bias_en, .lock, .fallback
  );

  // The sampler's decision holds from one edge to the next on the chip, while the model's
  // comparator follows the error of the coming edge, so it is held at the reference edge.
  always_ff @(posedge ref_clk) early_held <= early;

  // register presets on the reference clock, one APB write after another
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      write_index <= '0;
      writing     <= 1'b0;
      written     <= PRESET_COUNT == 0;
      psel        <= 1'b0;
      penable     <= 1'b0;
      pwrite      <= 1'b0;
      paddr       <= '0;
      pwdata      <= '0;
    end else if (!written) begin
      if (!writing) begin
        psel    <= 1'b1;
        penable <= 1'b0;
        pwrite  <= 1'b1;
        /* verilator lint_off WIDTHTRUNC */
        paddr   <= PRESET_ADDR[write_index];
        pwdata  <= PRESET_DATA[write_index];
        /* verilator lint_on WIDTHTRUNC */
        writing <= 1'b1;
      end else if (!penable) begin
        penable <= 1'b1;
      end else if (pready) begin
        psel        <= 1'b0;
        penable     <= 1'b0;
        pwrite      <= 1'b0;
        writing     <= 1'b0;
        write_index <= write_index + 1'b1;
        written     <= 32'(write_index) + 1 >= PRESET_COUNT;
      end
    end
  end

  // p through the launch flip-flops of pll_top, on the falling edge of div_clk, with the
  // ratio that the modulator stepped when it made that p
  always_ff @(negedge div_clk) begin
    ratio_now      <= {logic_top.nint, logic_top.frac};
    launched       <= p;
    ratio_launched <= ratio_now;
  end

  // count of the cycle that a divided edge opens
  always_ff @(posedge div_clk) begin
    counted       <= launched;
    ratio_counted <= ratio_launched;
    closed        <= !closed;
  end

  // residue of the counted cycles against N, in 1/2^20 oscillator cycles, sent with 16
  // fraction bits
  // It moves on the quarter clock, a quarter period after the divided edge, so the
  // step that it gives the behavioural divider can't cross an edge threshold. The
  // count starts when the presets are written, which is where the loop closes.
  always_ff @(negedge quarter) begin
    if (applied != closed && written) begin
      residue <= residue + (36'(counted) + 36'sd16 - 36'(NINT)) * 36'sd1048576 - 36'(FRAC);
      // the same count against the ratio in use, which is the code path's residue up to a
      // constant; it is sent with 12 fraction bits
      residue_used <= residue_used + (36'(counted) + 36'sd16 - 36'(ratio_counted[24:20])) * 36'sd1048576
                      - 36'(ratio_counted[19:0]);
      applied <= closed;
    end
  end

  initial begin
    residue        = '0;
    residue_used   = '0;
    ratio_now      = {5'(NINT), 20'(FRAC)};
    ratio_launched = {5'(NINT), 20'(FRAC)};
    ratio_counted  = {5'(NINT), 20'(FRAC)};
    closed         = 1'b0;
    applied        = 1'b0;
    launched       = 4'(NINT - 16);
    counted        = 4'(NINT - 16);
  end

  assign status  = {lock, fallback, written, vforce, band, bank, samp_trim};
  assign control = {bypass, icp, code};
  assign phase   = residue[34:4];
  assign used    = residue_used[27:8];

endmodule

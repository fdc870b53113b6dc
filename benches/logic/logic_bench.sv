`timescale 1ns/1fs

module logic_bench;

  localparam real TREF      = 8.0;
  localparam real VLO       = 0.35;
  localparam real VMID      = 0.6;
  localparam real VHI       = 0.85;
  localparam real R1        = 4.96e3;
  localparam real CTOTAL    = 73.0e-12;
  localparam real HIGH_TIME = 3.0;
  localparam real WINDOW_LO = 0.45;
  localparam real WINDOW_HI = 0.75;
  localparam int  M         = 1 << 20;
  localparam int  X_CAL     = M / 2 + 1;

  localparam int CONTROL   = 6'h00;
  localparam int FREQUENCY = 6'h04;
  localparam int OVERRIDE  = 6'h08;
  localparam int STATUS    = 6'h0c;
  localparam int GAIN      = 6'h10;
  localparam int TRIM      = 6'h14;
  localparam int PRESET    = 6'h18;

  localparam int ENABLE        = 1 << 0;
  localparam int DITHER        = 1 << 1;
  localparam int DTC_ENABLE    = 1 << 2;
  localparam int LMS_ENABLE    = 1 << 3;
  localparam int FORCE_FALL    = 1 << 4;
  localparam int CODE_DITHER   = 1 << 5;
  localparam int PRESET_VALID  = 1 << 6;
  localparam int TRACK_ENABLE  = 1 << 7;

  // logic ports
  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [5:0]  paddr = '0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        early = 1'b0;
  logic [3:0]  p;
  logic [9:0]  code;
  logic        bypass;
  logic [2:0]  band;
  logic [2:0]  bank;
  logic [3:0]  track;
  logic        win_lo = 1'b0;
  logic        win_hi = 1'b0;
  logic [6:0]  icp;
  logic [4:0]  samp_trim;
  logic [1:0]  vforce;
  logic        bias_en;
  logic        lock;
  logic        fallback;

  gaitsynth_logic dut (.*);

  // launch flip-flops beside the divider, as in pll_top: p is taken on the falling edge of
  // div_clk and counted from the next rising edge
  logic [3:0] p_launched = 4'd12;
  always @(negedge div_clk) p_launched <= p;

  // pump code rule, from the pump's model through plusargs
  real UNIT;
  real PFD_GAIN;
  real DESIGN;

  initial begin
    if (!$value$plusargs("unit=%f", UNIT) || !$value$plusargs("pump_gain=%f", PFD_GAIN)
        || !$value$plusargs("design=%f", DESIGN))
      $fatal(1, "missing +unit=, +pump_gain= or +design= (pump code rule)");
  end

  // model settings of a case
  int     corner;
  real    lsb;
  real    inl;
  real    delay_zero;
  real    delay_bypass;
  real    offset;
  real    noise;
  integer stuck;
  real    forced_period;

  // model state
  real    vint;
  real    frequency_now;
  real    cycles_left;
  real    last;
  real    next_ref;
  real    ref_fall;
  real    div_fall;
  real    dtc_time;
  bit     dtc_pending;
  bit     pump_up;
  bit     pump_down;
  real    pump_mark;
  real    phase_error;
  int     seed;
  bit     model_run;

  // bench state
  integer failures = 0;
  integer checks = 0;
  string  case_name = "";
  real    close_time;
  real    lock_time;
  integer search_cycles;
  bit     watch_codes;
  bit     watch_gain;
  bit     watch_moduli;
  bit     watch_pin;
  integer program_word;
  integer old_word;
  integer new_word;
  real    gain_implied;
  bit     lock_seen;
  bit     lost_seen;
  real    error_peak;
  integer calibrating_cycles;
  always @(posedge ref_clk) if (dut.calibration.calibrating) calibrating_cycles++;

  // lock pin watch
  bit     pin_watch;
  bit     pin_was;
  integer pin_falls;
  integer pin_rises;
  real    pin_fall_time;
  real    pin_relock_worst;
  integer searches_started;
  real    vctrl_low_locked;
  real    vctrl_high_locked;
  integer rail_cycles;
  integer rail_cycles_total = 0;
  integer track_steps;
  integer track_low;
  integer track_high;
  integer first_loss_track;
  logic [3:0] track_was;
  real    short_until = -1.0;

  // recovery figures
  real    retune_us_worst = 0.0;
  real    relock_us_worst = 0.0;
  integer temperature_losses = 0;
  integer recovery_searches = 0;
  integer track_steps_total = 0;
  integer track_low_all = 8;
  integer track_high_all = 8;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s.%s %s", case_name, name, detail);
    end
  endtask

  // oscillator: the vco bench's tuning curves of the 64 settings at each corner
  `include "vco_curves.svh"

  // the plan's steepest curve (2.4 GHz/V at fast), kept so that the search sees Kvco/N up to 107 MHz/V
  localparam int  PLAN_FAST = 3;
  localparam real PLAN_KVCO = 2.4;

  function automatic real plan_ghz(input integer s, input real v);
    return 1.34 * 2.0 * $exp(s * $ln(2.45) / 63.0) * (1.0 + 0.003 * $sin(1.7 * s)) + PLAN_KVCO * (v - VMID);
  endfunction

  // die temperature
  real die_temp;
  bit  ends_held;

  // trim step against the generated one, and comparator outputs set by a case
  real      step_scale;
  bit       window_forced;
  bit [1:0] window_force;

  // the recovery cases hold the ring at its frequency at 0.35 or 0.85 V beyond them, since no
  // curve was measured there and a loop must not keep lock on an extrapolated line
  function automatic real held_vctrl(input real v);
    return !ends_held ? v : v < VLO ? VLO : v > VHI ? VHI : v;
  endfunction

  // the curve of one setting at the die temperature, blended from the tables once for each change
  // of setting or temperature, since the model reads it at every edge
  integer blend_corner = -1;
  integer blend_setting = -1;
  real    blend_temp;
  real    blend_middle, blend_slope, blend_bend;
  bit     blend_measured;

  function automatic void blend(input integer s);
    real w;
    int  e;
    if (s == blend_setting && corner == blend_corner && die_temp == blend_temp) return;
    w = curve_weight(corner, die_temp);
    e = curve_end(corner, die_temp);
    blend_middle   = (1.0 - w) * curve_middle[corner][OWN_TABLE][s] + w * curve_middle[corner][e][s];
    blend_slope    = (1.0 - w) * curve_slope[corner][OWN_TABLE][s] + w * curve_slope[corner][e][s];
    blend_bend     = (1.0 - w) * curve_bend[corner][OWN_TABLE][s] + w * curve_bend[corner][e][s];
    blend_measured = curve_measured_at(corner, s, die_temp);
    blend_setting  = s;
    blend_corner   = corner;
    blend_temp     = die_temp;
  endfunction

  function automatic real blend_kvco(input integer s, input real v);
    real d;
    blend(s);
    d = (v < VLO ? VLO : v > VHI ? VHI : v) - VMID;
    return blend_slope + 2.0 * blend_bend * d;
  endfunction

  function automatic real blend_ghz(input integer s, input real v);
    real d;
    blend(s);
    d = (v < VLO ? VLO : v > VHI ? VHI : v) - VMID;
    return blend_middle + blend_slope * d + blend_bend * d * d + (blend_slope + 2.0 * blend_bend * d) * (v - VMID - d);
  endfunction

  // the trim scales the whole curve of a setting, Kvco with it
  function automatic real trim_factor();
    real f;
    f = corner == PLAN_FAST ? 1.0 + 0.01 * (track - 8) : curve_track_factor(corner, track);
    return 1.0 + step_scale * (f - 1.0);
  endfunction

  function automatic real model_ghz(input integer s, input real v);
    return (corner == PLAN_FAST ? plan_ghz(s, held_vctrl(v)) : blend_ghz(s, held_vctrl(v))) * trim_factor();
  endfunction

  integer unmeasured_reads = 0;
  string  unmeasured_cases = "";
  string  unmeasured_last = "";
  integer scaled_locked_reads = 0;
  string  scaled_cases = "";
  string  scaled_last = "";

  function automatic real oscillator_ghz(input integer s, input real v);
    real f;
    f = model_ghz(s, v);
    return f < 0.5 ? 0.5 : f;
  endfunction

  function automatic real oscillator_kvco(input integer s, input real v);
    if (ends_held && (v < VLO || v > VHI)) return 0.0;
    return (corner == PLAN_FAST ? PLAN_KVCO : blend_kvco(s, v)) * trim_factor();
  endfunction

  // vctrl at which setting s runs at f GHz, by bisection on the monotonic curve
  function automatic real vctrl_for(input integer s, input real f);
    real low, high, middle;
    low  = -1.0;
    high = 2.0;
    repeat (48) begin
      middle = (low + high) / 2.0;
      if (model_ghz(s, middle) < f) low = middle;
      else                                  high = middle;
    end
    return (low + high) / 2.0;
  endfunction

  // the vco bench leaves out the banks above the output range, so a read there has no curve
  task automatic note_unmeasured(input integer s);
    if (!model_run || corner == PLAN_FAST) return;
    blend(s);

    // a scaled end-table curve may steer the search, but lock must hold on measured curves
    if (blend_measured && lock && curve_scaled_at(corner, s, die_temp)) begin
      if (case_name != scaled_last) scaled_cases = {scaled_cases, " ", case_name};
      scaled_last = case_name;
      scaled_locked_reads++;
    end
    if (blend_measured) return;
    if (case_name != unmeasured_last) unmeasured_cases = {unmeasured_cases, " ", case_name};
    unmeasured_last = case_name;
    unmeasured_reads++;
  endtask

  // xorshift, so that both simulators draw the same numbers
  task automatic uniform(output real value);
    seed = seed ^ (seed << 13);
    seed = seed ^ (seed >>> 17) & 32'h00007fff;
    seed = seed ^ (seed << 5);
    value = ((seed & 32'h7fffffff) + 1.0) / 2147483649.0;
  endtask

  task automatic gaussian(output real value);
    real u1, u2;
    uniform(u1);
    uniform(u2);
    value = $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307 * u2);
  endtask

  function automatic real dtc_delay(input integer c);
    real x;
    x = c / 1023.0;
    return delay_zero + c * lsb + 4.0 * inl * x * (1.0 - x);
  endfunction

  function automatic real pump_current();
    return PFD_GAIN * UNIT * icp;
  endfunction

  // charge of the pump into R1 and the capacitors: the integral on C1 + C2,
  // the proportional part as a phase step of the oscillator
  task automatic charge(input real q);
    if (vforce != 2'd0) return;
    vint = vint + q / CTOTAL;
    if (vint < 0.0) vint = 0.0;
    if (vint > 1.2) vint = 1.2;
    cycles_left = cycles_left - oscillator_kvco({bank, band}, vint) * 1.0e9 * R1 * q;
  endtask

  task automatic pump_reference(input real t);
    if (pump_down) begin
      charge(-pump_current() * (t - pump_mark) * 1.0e-9);
      pump_down = 1'b0;
    end else if (pump_up) begin
      charge(pump_current() * (t - pump_mark) * 1.0e-9);
      pump_mark = t;
    end else begin
      pump_up   = 1'b1;
      pump_mark = t;
    end
  endtask

  task automatic pump_divider(input real t);
    if (pump_up) begin
      charge(pump_current() * (t - pump_mark) * 1.0e-9);
      pump_up = 1'b0;
    end else if (pump_down) begin
      charge(-pump_current() * (t - pump_mark) * 1.0e-9);
      pump_mark = t;
    end else begin
      pump_down = 1'b1;
      pump_mark = t;
    end
  endtask

  // sampler decision at trim code 16 less the pump's lock point, and the trim step, both taken
  // as div_dtc - ref_pfd at the PFD's pins with the phase path wired as in the loop (model bench
  // figures sampler_offset_ps and sampler_trim_step_ps, signoff sim at each corner, schematic
  // sampler, extracted DTC)
  localparam real SLOW_DECISION    = -1.575e-3;
  localparam real TYPICAL_DECISION = 0.180e-3;
  localparam real FAST_DECISION    = -1.003e-3;

  function automatic real frame_decision(input int at_corner);
    return at_corner == SLOW ? SLOW_DECISION : at_corner == TYPICAL ? TYPICAL_DECISION : FAST_DECISION;
  endfunction

  function automatic real trim_step(input int at_corner);
    return at_corner == SLOW ? 2.207e-3 : at_corner == TYPICAL ? 1.625e-3 : 1.335e-3;
  endfunction

  // sampler: early when its delayed clock comes after the reference edge; a positive offset
  // moves its decision point ahead of the pump's lock point
  task automatic sample(input real t);
    real nearest, spacing, jitter;
    integer trim_code;
    trim_code = samp_trim;
    gaussian(jitter);
    nearest = $floor(t / TREF + 0.5) * TREF;
    spacing = t + offset + (trim_code - 16) * trim_step(corner) + noise * jitter - nearest;
    phase_error = t - nearest;
    if (stuck >= 0) early = stuck[0];
    else            early = spacing > 0.0;
  endtask

  task automatic model_reset();
    vint        = VMID;
    cycles_left = 28.0;
    last        = $realtime;
    next_ref    = $ceil($realtime / TREF + 1.0e-6) * TREF;
    if (next_ref - $realtime < 1.0) next_ref = next_ref + TREF;
    ref_fall    = 1.0e30;
    div_fall    = 1.0e30;
    dtc_pending = 1'b0;
    pump_up     = 1'b0;
    pump_down   = 1'b0;
  endtask

  // reference-rate loop: one process places every edge
  initial begin : loop_model
    real t, t_div;
    integer which;
    model_reset();
    forever begin
      if (vforce != 2'd0) begin
        vint      = vforce == 2'd1 ? VLO : vforce == 2'd2 ? VMID : VHI;
        pump_up   = 1'b0;
        pump_down = 1'b0;
      end
      // a short of the filter to ground, which the search's forced vctrl overrides
      if (vforce == 2'd0 && $realtime < short_until) vint = 0.0;
      win_lo = window_forced ? window_force[0] : vint < WINDOW_LO;
      win_hi = window_forced ? window_force[1] : vint > WINDOW_HI;
      frequency_now = oscillator_ghz({bank, band}, vint);
      note_unmeasured({bank, band});
      if (forced_period > 0.0) t_div = last + cycles_left * forced_period;
      else                     t_div = last + cycles_left / frequency_now;

      t = next_ref; which = 0;
      if (ref_fall < t)                 begin t = ref_fall; which = 1; end
      if (t_div < t)                    begin t = t_div;    which = 2; end
      if (div_fall < t)                 begin t = div_fall; which = 3; end
      if (dtc_pending && dtc_time < t)  begin t = dtc_time; which = 4; end
      if (t > $realtime) #(t - $realtime);

      if (forced_period > 0.0) cycles_left = cycles_left - (t - last) / forced_period;
      else                     cycles_left = cycles_left - frequency_now * (t - last);
      last = t;

      case (which)
        0: begin
          ref_clk  = 1'b1;
          ref_fall = t + TREF / 2.0;
          next_ref = next_ref + TREF;
          if (model_run) pump_reference(t);
        end
        1: begin
          ref_clk  = 1'b0;
          ref_fall = 1.0e30;
        end
        2: begin
          div_clk     = 1'b1;
          div_fall    = t + HIGH_TIME;
          cycles_left = forced_period > 0.0 ? 1.0 : cycles_left + 16 + p_launched;
          dtc_time    = t + (bypass ? delay_bypass : dtc_delay(code));
          dtc_pending = model_run;
        end
        3: begin
          div_clk  = 1'b0;
          div_fall = 1.0e30;
        end
        4: begin
          dtc_pending = 1'b0;
          pump_divider(t);
          sample(t);
        end
      endcase
    end
  end

  // APB
  task automatic apb_write(input int address, input int data);
    @(posedge ref_clk); #0.5;
    paddr = 6'(address); pwdata = data; pwrite = 1'b1; psel = 1'b1; penable = 1'b0;
    @(posedge ref_clk); #0.5;
    penable = 1'b1;
    @(posedge ref_clk); #0.5;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input int address, output int data);
    @(posedge ref_clk); #0.5;
    paddr = 6'(address); pwrite = 1'b0; psel = 1'b1; penable = 1'b0;
    @(posedge ref_clk); #0.5;
    penable = 1'b1;
    #1 data = prdata;
    @(posedge ref_clk); #0.5;
    psel = 1'b0; penable = 1'b0;
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge ref_clk);
  endtask

  // ratio word of N
  // nearest accepted word, so that 22.4 and 28.8 stay inside the range
  function automatic int word(input real n);
    int w;
    w = int'($floor(n * M + 0.5));
    if (w < 23488103) w = 23488103;
    if (w > 30198988) w = 30198988;
    return w;
  endfunction

  function automatic real ratio_of(input int w);
    return w / real'(M);
  endfunction

  // reference modulator, one step on every falling edge of div_clk from the ratio word and
  // the dither that the logic's modulator takes on that edge
  localparam int STEPS_KEPT = 2;
  int          step_p [STEPS_KEPT];
  longint      step_residue [STEPS_KEPT];
  int          reference_s1, reference_s2, reference_c2;
  logic [22:0] reference_lfsr;
  integer      moduli_compared = 0;
  integer      codes_compared = 0;

  always @(negedge div_clk) begin
    int x, sum1, sum2, c1, c2;
    if (!dut.div_rst_n) begin
      reference_s1   = 0;
      reference_s2   = 0;
      reference_c2   = 0;
      reference_lfsr = 23'h2a5f31;
      for (int i = 0; i < STEPS_KEPT; i++) begin
        step_p[i]       = 12;
        step_residue[i] = 0;
      end
    end else begin
      x    = dut.calibration.frac + (dut.calibration.modulator_dither & reference_lfsr[22]);
      sum1 = reference_s1 + x;
      c1   = sum1 >= M;
      sum2 = reference_s2 + sum1 % M;
      c2   = sum2 >= M;
      for (int i = STEPS_KEPT - 1; i > 0; i--) begin
        step_p[i]       = step_p[i - 1];
        step_residue[i] = step_residue[i - 1];
      end
      step_p[0]       = (dut.calibration.nint + c1 + c2 - reference_c2 - 16) & 15;
      step_residue[0] = reference_s2 - sum2 % M;
      reference_s1    = sum1 % M;
      reference_s2    = sum2 % M;
      reference_c2    = c2;
      reference_lfsr  = {reference_lfsr[21:0], reference_lfsr[22] ^ reference_lfsr[17]};
    end
  end

  // The cycle that a rising edge opens counts the p of the step before the last one, and
  // the code launched on the next falling edge delays the edge that closes that cycle, so
  // both must come from that step.
  always @(posedge div_clk) begin
    if (dut.div_rst_n) begin
      moduli_compared++;
      if (p_launched != step_p[1])
        check("modulus_step", 1'b0, $sformatf("divider counts %0d, modulator step gave %0d at %0t",
              16 + p_launched, 16 + step_p[1], $realtime));
    end
  end

  // code path against the reference formula at every launch
  longint expected_code;
  bit     expected_bypass;
  bit     code_armed;
  always @(posedge div_clk) begin
    longint complement, product;
    #0.001;
    code_armed      = dut.div_rst_n;
    complement      = (longint'(M) - step_residue[1]) >>> 6;
    product         = longint'(dut.calibration.ratio[29:8]) * complement
                      + (dut.calibration.code_path.u ? (longint'(1) << 23) : 0);
    expected_code   = product >>> 24;
    if (expected_code > 1023) expected_code = 1023;
    if (expected_code < 0)    expected_code = 0;
    expected_bypass = dut.calibration.code_path.bypass_next;
  end

  always @(negedge div_clk) begin
    #0.001;
    if (watch_codes && dut.div_rst_n && code_armed) begin
      codes_compared++;
      if (code !== expected_code[9:0] || bypass !== expected_bypass)
        check("code", 1'b0, $sformatf("code %0d bypass %0d, model %0d %0d at %0t", code, bypass,
              expected_code, expected_bypass, $realtime));
    end

    // G = (G/N) N carried through every change of ratio
    if (watch_gain && rst_n && !dut.calibration.bypass) begin
      real implied;
      implied = dut.calibration.ratio / 262144.0 * ratio_of({dut.calibration.nint, dut.calibration.frac});
      if (gain_implied > 0.0 && (implied - gain_implied > 0.002 * gain_implied
                                 || gain_implied - implied > 0.002 * gain_implied))
        check("gain_carried", 1'b0, $sformatf("G moved from %.2f to %.2f in one cycle at %0t",
              gain_implied, implied, $realtime));
      gain_implied = implied;
    end

    // Nint and x together, every modulus within the old or the new ratio
    if (watch_moduli && rst_n) begin
      int now;
      now = {dut.calibration.nint, dut.calibration.frac};
      if (now != old_word && now != new_word)
        check("ratio_torn", 1'b0, $sformatf("ratio word %0d is neither %0d nor %0d", now, old_word, new_word));
    end
  end

  // every modulus that the divider counts lies within the reach of the old or the new Nint
  always @(posedge div_clk) begin
    if (watch_moduli && rst_n) begin
      int counted, old_nint, new_nint;
      counted  = 16 + p_launched;
      old_nint = old_word / M;
      new_nint = new_word / M;
      if ((counted < old_nint - 1 || counted > old_nint + 2) && (counted < new_nint - 1 || counted > new_nint + 2))
        check("modulus", 1'b0, $sformatf("modulus %0d with Nint %0d or %0d at %0t", counted, old_nint, new_nint,
              $realtime));
    end
  end

  // the pin never stands while the loop runs away from the programmed ratio
  always @(posedge ref_clk) begin
    if (watch_pin && lock && {dut.calibration.nint, dut.calibration.frac} != program_word)
      check("pin_at_calibration", 1'b0, $sformatf("lock high with ratio word %0d, programmed %0d at %0t",
            {dut.calibration.nint, dut.calibration.frac}, program_word, $realtime));
    if (dut.detector.locked) lock_seen = 1'b1;
    if (lock && !lock_seen) lock_seen = 1'b1;
    if (dut.sequence_control.lock_lost) lost_seen = 1'b1;
    if (dut.state == 4'd3 && close_time < 0.0) close_time = $realtime;
    if (dut.search_busy) search_cycles++;
    if (lock && lock_time < 0.0) lock_time = $realtime;
  end

  always @(posedge ref_clk) begin
    if (pin_watch) begin
      if (pin_was && !lock) begin
        if (pin_falls == 0) first_loss_track = track;
        pin_falls++;
        pin_fall_time = $realtime;
      end
      if (!pin_was && lock && pin_falls > pin_rises) begin
        pin_rises++;
        if ($realtime - pin_fall_time > pin_relock_worst) pin_relock_worst = $realtime - pin_fall_time;
      end
      if (dut.search_start) searches_started++;
      if (lock && vint < vctrl_low_locked)  vctrl_low_locked  = vint;
      if (lock && vint > vctrl_high_locked) vctrl_high_locked = vint;
      if (lock && (vint < VLO || vint > VHI)) rail_cycles++;
      if (track != track_was) track_steps++;
      if (lock && (phase_error > error_peak || -phase_error > error_peak))
        error_peak = phase_error < 0.0 ? -phase_error : phase_error;
      if (track < track_low)  track_low  = track;
      if (track > track_high) track_high = track;
    end
    pin_was   = lock;
    track_was = track;
  end

  logic search_started;
  always @(posedge ref_clk) begin
    if (search_started && model_run && rst_n)
      check("track_centred", track == 4'd8, $sformatf("track %0d after a search start at %0t", track, $realtime));
    search_started = dut.search_start;
  end

  task automatic watch_pin_start();
    pin_watch         = 1'b1;
    pin_falls         = 0;
    pin_rises         = 0;
    pin_relock_worst  = 0.0;
    searches_started  = 0;
    vctrl_low_locked  = 1.0e9;
    vctrl_high_locked = -1.0e9;
    rail_cycles       = 0;
    track_steps       = 0;
    first_loss_track  = -1;
    error_peak        = 0.0;
    track_low         = track;
    track_high        = track;
  endtask

  // case set-up
  task automatic start_case(input string name, input int at_corner, input integer seed_value);
    case_name     = name;
    corner        = at_corner;
    lsb           = corner == SLOW ? 1.3e-3 : corner == FAST || corner == PLAN_FAST ? 0.78e-3 : 1.02e-3;
    inl           = 2.0e-3;
    delay_zero    = 0.4;
    delay_bypass  = 0.5;
    offset        = 0.0;
    noise         = 1.0e-3;
    stuck         = -1;
    forced_period = 0.0;
    die_temp      = corner == PLAN_FAST ? 27.0 : curve_temp[corner];
    ends_held     = 1'b0;
    if (!$value$plusargs("track_scale=%f", step_scale)) step_scale = 1.0;
    window_forced = 1'b0;
    window_force  = 2'b00;
    pin_watch     = 1'b0;
    seed          = seed_value;
    watch_codes   = 1'b1;
    watch_gain    = 1'b0;
    watch_moduli  = 1'b0;
    watch_pin     = 1'b0;
    gain_implied  = -1.0;
    close_time    = -1.0;
    lock_time     = -1.0;
    search_cycles = 0;
    lock_seen     = 1'b0;
    lost_seen     = 1'b0;
    model_run     = 1'b0;
    rst_n         = 1'b0;
    cycles(4);
    model_reset();
    model_run = 1'b1;
    #1 rst_n = 1'b1;
    cycles(4);
  endtask

  function automatic real true_gain();
    return TREF / lsb;
  endfunction

  // coarse setting that the search should pick, for presets
  function automatic integer best_setting(input real n);
    integer s, best;
    real error, best_error;
    best = 0; best_error = 1.0e9;
    for (s = 0; s < 64; s++) begin
      if (corner != PLAN_FAST && !curve_measured_at(corner, s, die_temp)) continue;
      error = oscillator_ghz(s, VMID) - n * 0.125;
      if (error < 0.0) error = -error;
      if (error < best_error) begin best_error = error; best = s; end
    end
    return best;
  endfunction

  // pump code for the design gain at the lock point of setting s
  function automatic integer ideal_icp(input integer s, input real n);
    real value;
    value = DESIGN / (PFD_GAIN * UNIT * oscillator_kvco(s, vctrl_for(s, n * 0.125)) * 1.0e9 / n);
    return value > 127.0 ? 127 : int'(value + 0.5);
  endfunction

  task automatic configure(input real n, input int control, input bit presets, input real gain_value);
    int w, s;
    w = word(n);
    s = best_setting(n + 0.25 * ((X_CAL - (w % M)) / real'(M)));
    program_word = w;
    apb_write(CONTROL, 0);
    apb_write(FREQUENCY, w);
    if (presets) apb_write(OVERRIDE, (1 << 15) | (ideal_icp(s, n) << 8) | (1 << 6) | s);
    else         apb_write(OVERRIDE, 0);
    apb_write(GAIN, int'(gain_value * 4096.0));
    apb_write(CONTROL, control | TRACK_ENABLE);
  endtask

  task automatic wait_state(input int state, input int limit, output bit reached);
    reached = 1'b0;
    repeat (limit) begin
      @(posedge ref_clk);
      if (dut.state == 4'(state)) begin reached = 1'b1; return; end
    end
  endtask

  task automatic wait_calibrated(input int limit, output bit reached);
    reached = 1'b0;
    repeat (limit) begin
      @(posedge ref_clk);
      if (!dut.calibration.calibrating) begin reached = 1'b1; return; end
    end
  endtask

  task automatic wait_lock(input int limit, output bit reached);
    reached = 1'b0;
    repeat (limit) begin
      @(posedge ref_clk);
      if (lock) begin reached = 1'b1; return; end
    end
  endtask

  // cases
  task automatic case_registers();
    int value;
    start_case("registers", TYPICAL, 1);
    apb_read(CONTROL, value);
    check("control_reset", value == 8'h8d, $sformatf("read %h", value));
    apb_read(STATUS, value);
    check("track_reset", value[15:12] == 4'd8 && track == 4'd8, $sformatf("status %h, track %0d", value, track));
    apb_write(CONTROL, 0);
    apb_write(CONTROL, 8'hfe);
    apb_read(CONTROL, value);
    check("control", value == 8'hfe, $sformatf("read %h", value));
    apb_write(CONTROL, 0);
    apb_write(OVERRIDE, 32'h0000_d56b);
    apb_read(OVERRIDE, value);
    check("override", value == 32'h0000_d56b, $sformatf("read %h", value));
    apb_write(GAIN, 28'h1234567);
    apb_read(PRESET, value);
    check("preset", value == 28'h1234567, $sformatf("read %h", value));
    apb_write(FREQUENCY, word(25.6));
    apb_read(FREQUENCY, value);
    check("frequency", value == word(25.6), $sformatf("read %0d", value));

    // edges of 22.4 to 28.8
    apb_write(STATUS, 32'h12);
    apb_write(FREQUENCY, 23488102);
    apb_read(STATUS, value);
    check("refused_low", value[4] == 1'b1, "22.4 - 1/M taken");
    apb_read(FREQUENCY, value);
    check("kept_low", value == word(25.6), $sformatf("read %0d", value));
    apb_write(STATUS, 32'h10);
    apb_write(FREQUENCY, 23488103);
    apb_read(STATUS, value);
    check("accepted_low", value[4] == 1'b0, "22.4 refused");
    apb_write(FREQUENCY, 30198989);
    apb_read(STATUS, value);
    check("refused_high", value[4] == 1'b1, "28.8 + 1/M taken");
    apb_read(FREQUENCY, value);
    check("kept_high", value == 23488103, $sformatf("read %0d", value));
    apb_write(STATUS, 32'h10);
    apb_write(FREQUENCY, 30198988);
    apb_read(STATUS, value);
    check("accepted_high", value[4] == 1'b0, "28.8 refused");
    apb_write(FREQUENCY, {5'd21, 20'hfffff});
    apb_read(STATUS, value);
    check("refused_nint", value[4] == 1'b1, "Nint 21 taken");
    apb_write(STATUS, 32'h10);
    apb_read(STATUS, value);
    check("refused_cleared", value[4] == 1'b0, "refused bit not cleared");
  endtask

  // DR-07, DR-08, DR-14, DR-21: search only, at every corner over N
  task automatic case_search(input int at_corner, input string name, input real n);
    bit reached;
    integer s;
    real v_program, v_calibration, n_calibration, kvco_n, chord_n, loop_gain;
    start_case(name, at_corner, 2);
    // the word clamps N to 22.4 to 28.8, so every figure below uses the programmed ratio
    n = ratio_of(word(n));
    model_run = 1'b0;
    configure(n, ENABLE | DTC_ENABLE | LMS_ENABLE, 1'b0, 8000.0);
    wait_state(3, 40000, reached);
    check("search_done", reached, "search did not finish");
    s = {bank, band};
    n_calibration = $floor(n) + X_CAL / real'(M);
    v_program     = vctrl_for(s, n * 0.125);
    v_calibration = vctrl_for(s, n_calibration * 0.125);
    check("vctrl_programmed", v_program >= VLO && v_program <= VHI,
          $sformatf("N %.4f setting %0d needs %.3f V", n, s, v_program));
    check("vctrl_calibration", v_calibration >= VLO && v_calibration <= VHI,
          $sformatf("N %.4f setting %0d needs %.3f V at x_cal", n, s, v_calibration));
    // the loop gain is the curve's slope at the lock point; the note gives the chord beside it
    kvco_n  = oscillator_kvco(s, v_program) * 1.0e9 / n;
    chord_n = (oscillator_ghz(s, VHI) - oscillator_ghz(s, VLO)) / (VHI - VLO) * 1.0e9 / n;
    $display("note %s N %.4f setting %0d vctrl %.3f and %.3f V Kvco/N %.1f MHz/V chord %.1f icp %0d search %0d cycles",
             case_name, n, s, v_program, v_calibration, kvco_n / 1.0e6, chord_n / 1.0e6, icp, search_cycles);
    loop_gain = PFD_GAIN * UNIT * 0.95 * icp * kvco_n / DESIGN;
    check("pump_low_units", loop_gain >= 0.9 && loop_gain <= 1.1,
          $sformatf("N %.4f Kvco/N %.1f MHz/V code %0d gives %.3f of design", n, kvco_n / 1e6, icp, loop_gain));
    loop_gain = PFD_GAIN * UNIT * 1.05 * icp * kvco_n / DESIGN;
    check("pump_high_units", loop_gain >= 0.9 && loop_gain <= 1.1,
          $sformatf("N %.4f Kvco/N %.1f MHz/V code %0d gives %.3f of design", n, kvco_n / 1e6, icp, loop_gain));
  endtask

  // DR-24: preset codes, closure to pin within 8 us
  task automatic case_preset_lock(input int at_corner, input string name);
    bit reached;
    start_case(name, at_corner, 3);
    configure(25.6 + 1.0 / M, ENABLE | DTC_ENABLE | LMS_ENABLE | PRESET_VALID, 1'b1, true_gain());
    wait_lock(5000, reached);
    check("lock", reached, "no lock within 40 us");
    check("lock_time", reached && close_time > 0.0 && lock_time - close_time <= 8000.0,
          $sformatf("closure %.0f ns, pin %.0f ns", close_time, lock_time));
    if (reached) $display("note %s closure to lock pin %.2f us", case_name, (lock_time - close_time) / 1000.0);
  endtask

  // DR-25: div_clk 2% fast never reads as lock
  task automatic case_frequency_error();
    start_case("frequency_error", TYPICAL, 4);
    forced_period = TREF * 32.0 / 32.64;
    model_run     = 1'b0;
    configure(25.6, ENABLE | DTC_ENABLE | LMS_ENABLE | PRESET_VALID, 1'b1, true_gain());
    cycles(6000);
    check("never_lock", !lock_seen, "lock read with div_clk 2% fast");
    forced_period = 0.0;
  endtask

  // DR-09 and refused writes while locked
  task automatic case_retune();
    bit reached;
    int value;
    start_case("retune", TYPICAL, 5);
    configure(23.9, ENABLE | DTC_ENABLE | LMS_ENABLE | PRESET_VALID, 1'b1, true_gain());
    wait_lock(5000, reached);
    check("lock_before", reached, "no lock at 23.9");
    cycles(200);

    // refused write: the loop keeps its ratio and its lock
    old_word = word(23.9); new_word = old_word; watch_moduli = 1'b1;
    apb_write(FREQUENCY, 30198989);
    apb_read(STATUS, value);
    check("refused", value[4], "28.8 + 1/M taken while locked");
    cycles(400);
    check("refused_kept_lock", lock && !lost_seen, "lock dropped after a refused write");

    // Nint 10111 to 11000 while locked
    new_word = word(24.05); program_word = new_word;
    apb_write(FREQUENCY, new_word);
    cycles(3000);
    check("loaded", {dut.calibration.nint, dut.calibration.frac} == new_word, "new ratio not loaded");
    wait_lock(5000, reached);
    check("lock_after", reached, "no lock at 24.05");
    watch_moduli = 1'b0;
  endtask

  // full start with the foreground trim, then the background trim at x; a start scale of
  // zero keeps the preset register at its reset value
  task automatic case_trim(input string name, input int at_corner, input real n, input real offset_ns,
                           input real start_scale, output bit reached, output real gain_error);
    int value;
    start_case(name, at_corner, 6);
    offset       = offset_ns;
    watch_pin    = 1'b1;
    apb_read(PRESET, value);
    configure(n, ENABLE | DTC_ENABLE | LMS_ENABLE, 1'b1, start_scale > 0.0 ? start_scale * true_gain() : value / 4096.0);
    wait_state(6, 37000, reached);
    if (reached) cycles(3000);
    apb_read(GAIN, value);
    gain_error = (value / 4096.0) / true_gain() - 1.0;
    if ($test$plusargs("trace")) $display("gain read %0d internal %0d readback %0d ratio %.3f state %0d", value, dut.calibration.gain, dut.readback, dut.calibration.ratio / 262144.0, dut.state);
  endtask

  task automatic case_checked_trim(input string name, input int at_corner, input real n, input real offset_ns,
                                   input real start_scale);
    bit reached;
    real gain_error;
    calibrating_cycles = 0;
    case_trim(name, at_corner, n, offset_ns, start_scale, reached, gain_error);
    check("run", reached, "trim did not reach the run state");
    check("no_fallback", !fallback && !dut.failed_sync[1], "fell back");
    check("gain_error", gain_error <= 0.03 && gain_error >= -0.03, $sformatf("gain error %.2f%%", gain_error * 100.0));
    check("lock", lock, "pin low at the end");
    // where the programmed ratio is the calibration ratio the foreground can outlast the run state
    wait_calibrated(20000, reached);
    check("foreground_converged", reached && !dut.failed_sync[1] && calibrating_cycles > 4000,
          $sformatf("foreground trim of %0d cycles, still running %0d, failed %0d", calibrating_cycles,
                    dut.calibration.calibrating, dut.failed_sync[1]));
    $display("note %s gain error %.2f%% samp_trim %0d foreground %0d cycles", case_name, gain_error * 100.0, samp_trim,
             calibrating_cycles);
  endtask

  task automatic case_healthy_trim(input string name, input int at_corner, input real n, input real offset_ns);
    case_checked_trim(name, at_corner, n, offset_ns, 1.0);
  endtask

  // DR-32: from the reset gain, 30% above the slow gain and 22% below the fast gain of the bench
  task automatic case_cold_trim(input string name, input int at_corner, input real n, input real offset_ns);
    case_checked_trim(name, at_corner, n, offset_ns, 0.0);
  endtask

  // from a gain 10% above the corner's own
  task automatic case_high_trim(input string name, input int at_corner, input real n, input real offset_ns);
    case_checked_trim(name, at_corner, n, offset_ns, 1.1);
  endtask

  // calibration that can't succeed: fallback, flag, lock
  task automatic case_failing_trim(input string name, input int at_corner, input real n, input real lsb_ns,
                                   input integer stuck_value);
    bit reached;
    int value;
    start_case(name, at_corner, 7);
    lsb   = lsb_ns;
    stuck = stuck_value;
    configure(n, ENABLE | DTC_ENABLE | LMS_ENABLE, 1'b1, true_gain() > 14000.0 ? 14000.0 : true_gain());
    wait_state(8, 47000, reached);
    check("fallback_state", reached, "no fallback");
    wait_lock(5000, reached);
    cycles(500);
    apb_read(STATUS, value);
    check("flag", value[2] && value[3], $sformatf("status %h", value));
    check("fallback_pin", fallback && bypass, "DTC not bypassed");
    check("lock", lock, "pin low in fallback");
  endtask

  // DR-13: a healthy trimmed loop with 8 ps of offset stays out of fallback
  task automatic case_background(input real offset_ns);
    bit reached;
    start_case("background_offset", SLOW, 8);
    offset = offset_ns;
    noise  = 0.5e-3;
    configure(23.0 + 1.0 / M, ENABLE | DTC_ENABLE | LMS_ENABLE | PRESET_VALID, 1'b1, true_gain());
    wait_lock(5000, reached);
    check("lock", reached, "no lock");
    cycles(20000);
    check("no_fallback", !fallback && !dut.failed_sync[1], "fell back in background operation");
    check("held", lock && !lost_seen, "lock lost");
  endtask

  // DR-27: x changed while the trim runs
  task automatic case_ratio_change();
    bit reached;
    start_case("ratio_change", TYPICAL, 9);
    configure(25.5 + 1.0 / M, ENABLE | DTC_ENABLE | LMS_ENABLE | PRESET_VALID, 1'b1, true_gain() * 1.05);
    wait_lock(5000, reached);
    check("lock", reached, "no lock");
    cycles(1000);
    watch_gain = 1'b1;
    apb_write(FREQUENCY, word(25.25 + 1.0 / M));
    program_word = word(25.25 + 1.0 / M);
    cycles(1500);
    apb_write(FREQUENCY, word(25.75 + 1.0 / M));
    program_word = word(25.75 + 1.0 / M);
    cycles(1500);
    check("loaded", {dut.calibration.nint, dut.calibration.frac} == program_word, "ratio not loaded");
    check("no_fallback", !fallback, "fell back");
    watch_gain = 1'b0;
  endtask

  // DR-06: lock in fallback with div_clk moved against ref_clk
  task automatic case_fallback_lock(input string name, input real n, input real shift, input bit dtc_on);
    bit reached;
    start_case(name, TYPICAL, 10);
    delay_zero   = 0.4 + shift + 1.0;
    delay_bypass = 0.5 + shift + 1.0;
    configure(n, ENABLE | DTC_ENABLE | LMS_ENABLE | PRESET_VALID | (dtc_on ? 0 : FORCE_FALL), 1'b1, true_gain());
    wait_lock(5000, reached);
    check("lock", reached, "no lock");
    lost_seen = 1'b0;
    cycles(4096);
    check("held", lock && !lost_seen, "lock lost");
  endtask

  // recovery bounds
  localparam int RECOVERY_CYCLES = 40000;
  localparam int SWEEP_CYCLES    = 62500;

  task automatic trim_held(input string label, input real gain_before);
    real gain_after;
    gain_after = dut.calibration.gain / 4096.0;
    check({label, "_trim_held"}, gain_after >= 0.995 * gain_before && gain_after <= 1.005 * gain_before,
          $sformatf("G %.1f before, %.1f after", gain_before, gain_after));
  endtask

  task automatic vctrl_in_range(input string label);
    check({label, "_vctrl"}, vint >= VLO && vint <= VHI, $sformatf("vctrl %.3f V in lock", vint));
  endtask

  // retune by search
  task automatic retune_to(input string label, input real n);
    bit reached;
    int value;
    real start, spent, gain_before;
    apb_write(STATUS, 32'h62);
    gain_before = dut.calibration.gain / 4096.0;
    start = $realtime;
    apb_write(FREQUENCY, word(n));
    program_word = word(n);
    cycles(4);
    check({label, "_pin_falls"}, !lock, "lock pin high after the write");
    wait_lock(RECOVERY_CYCLES, reached);
    spent = ($realtime - start) / 1000.0;
    check({label, "_lock"}, reached, $sformatf("no lock at N %.1f within %0d cycles", n, RECOVERY_CYCLES));
    if (reached && spent > retune_us_worst) retune_us_worst = spent;
    apb_read(STATUS, value);
    check({label, "_status"}, value[5] && !value[6] && !value[1], $sformatf("status %h", value));
    check({label, "_ratio"}, {dut.calibration.nint, dut.calibration.frac} == program_word,
          $sformatf("ratio word %0d", {dut.calibration.nint, dut.calibration.frac}));
    vctrl_in_range(label);
    trim_held(label, gain_before);
    $display("note %s N %.1f lock %.1f us after the write, setting %0d icp %0d vctrl %.3f V", case_name, n, spent,
             {bank, band}, icp, vint);
  endtask

  // retune inside the reach
  task automatic retune_inside(input string label, input real n);
    int value;
    integer searched;
    real v;
    v = vctrl_for({bank, band}, ratio_of(word(n)) * 0.125);
    check({label, "_reach"}, v >= VLO + 0.02 && v <= VHI - 0.02, $sformatf("N %.3f needs %.3f V", n, v));
    apb_write(STATUS, 32'h62);
    searched  = searches_started;
    lost_seen = 1'b0;
    apb_write(FREQUENCY, word(n));
    program_word = word(n);
    cycles(2000);
    apb_read(STATUS, value);
    check({label, "_held"}, lock && !lost_seen && searches_started == searched && value[6:5] == 2'b00,
          $sformatf("pin %0d, %0d searches, status %h", lock, searches_started - searched, value));
    vctrl_in_range(label);
  endtask

  task automatic case_wide_retune(input int at_corner, input string name);
    bit reached;
    start_case(name, at_corner, 11);
    ends_held = 1'b1;
    configure(22.4, ENABLE | DTC_ENABLE | LMS_ENABLE | PRESET_VALID, 1'b0, true_gain());
    wait_lock(RECOVERY_CYCLES, reached);
    check("lock_start", reached, "no lock at 22.4 after the search");
    cycles(1000);
    watch_pin_start();
    retune_inside("inside", 22.45);
    cycles(1000);
    retune_to("up", 28.8);
    cycles(1000);
    retune_to("down", 22.4);
    pin_watch = 1'b0;
  endtask

  // loss and relock
  task automatic relock_after(input string label, input real short_time);
    bit reached;
    int value;
    real start, spent, gain_before;
    integer searched;
    apb_write(STATUS, 32'h62);
    gain_before = dut.calibration.gain / 4096.0;
    searched    = searches_started;
    vint        = 0.0;
    short_until = $realtime + short_time;
    repeat (2000) begin
      @(posedge ref_clk);
      if (!lock) break;
    end
    start = $realtime;
    check({label, "_lost"}, !lock, "lock held through the upset");
    wait_lock(RECOVERY_CYCLES, reached);
    spent = ($realtime - start) / 1000.0;
    check({label, "_relock"}, reached, $sformatf("no lock within %0d cycles of the loss", RECOVERY_CYCLES));
    if (reached && spent > relock_us_worst) relock_us_worst = spent;
    apb_read(STATUS, value);
    check({label, "_status"}, value[1] && !value[5] && !value[6], $sformatf("status %h", value));
    vctrl_in_range(label);
    trim_held(label, gain_before);
    $display("note %s %s relock %.1f us, %0d searches, setting %0d vctrl %.3f V", case_name, label, spent,
             searches_started - searched, {bank, band}, vint);
  endtask

  task automatic case_relock(input int at_corner, input string name);
    bit reached;
    integer searched;
    start_case(name, at_corner, 12);
    ends_held = 1'b1;
    configure(25.6 + 1.0 / M, ENABLE | DTC_ENABLE | LMS_ENABLE | PRESET_VALID, 1'b0, true_gain());
    wait_lock(RECOVERY_CYCLES, reached);
    check("lock_start", reached, "no lock after the search");
    cycles(1000);
    watch_pin_start();

    // charge dump, then a short past the wait
    relock_after("dump", 0.0);
    cycles(1000);
    searched = searches_started;
    relock_after("short", 4000 * TREF);
    check("short_searched", searches_started > searched, "no search after the wait ran out");
    recovery_searches += searches_started;
    pin_watch = 1'b0;
  endtask

  // retune in fallback
  task automatic case_fallback_retune();
    bit reached;
    int value;
    real start;
    start_case("retune_fallback_typ", TYPICAL, 14);
    ends_held = 1'b1;
    configure(22.4, ENABLE | DTC_ENABLE | LMS_ENABLE | PRESET_VALID | FORCE_FALL, 1'b0, true_gain());
    wait_lock(RECOVERY_CYCLES, reached);
    check("lock_start", reached && dut.state == 4'd8, $sformatf("lock %0d in state %0d", lock, dut.state));
    cycles(1000);
    watch_pin_start();
    apb_write(STATUS, 32'h62);
    start = $realtime;
    apb_write(FREQUENCY, word(28.8));
    program_word = word(28.8);
    wait_state(2, 10, reached);
    check("searched", reached && !lock, "no search after the write");
    wait_lock(RECOVERY_CYCLES, reached);
    apb_read(STATUS, value);
    check("lock", reached && dut.state == 4'd8 && fallback && bypass, $sformatf("lock %0d in state %0d, fallback %0d",
          lock, dut.state, fallback));
    check("status", value[5] && !value[6] && value[3], $sformatf("status %h", value));
    vctrl_in_range("fallback");
    $display("note %s N 28.8 lock %.1f us after the write in fallback", case_name, ($realtime - start) / 1000.0);
    pin_watch = 1'b0;
  endtask

  // preset setting short of the ratio
  task automatic case_search_failed();
    int value;
    start_case("search_failed_typ", TYPICAL, 15);
    ends_held = 1'b1;
    configure(28.5 + 1.0 / M, ENABLE | DTC_ENABLE | LMS_ENABLE | PRESET_VALID, 1'b0, true_gain());
    apb_write(OVERRIDE, (1 << 6) | 0);
    apb_write(CONTROL, 0);
    apb_write(CONTROL, ENABLE | DTC_ENABLE | LMS_ENABLE | PRESET_VALID);
    watch_pin_start();
    cycles(3 * RECOVERY_CYCLES / 2);
    apb_read(STATUS, value);
    check("flag", value[6] && !lock && pin_falls == 0 && lock_time < 0.0,
          $sformatf("status %h, lock %0d, %0d falls", value, lock, pin_falls));
    check("repeated", searches_started >= 2, $sformatf("%0d searches", searches_started));
    $display("note %s %0d searches in %0d cycles, pin low", case_name, searches_started, 3 * RECOVERY_CYCLES / 2);
    pin_watch = 1'b0;
  endtask

  task automatic ramp(input real from_temp, input real to_temp, input int steps);
    for (int k = 1; k <= steps; k++) begin
      @(posedge ref_clk);
      die_temp = from_temp + (to_temp - from_temp) * k / steps;
    end
  endtask

  // temperature sweep
  task automatic case_temperature(input int at_corner, input string name, input real from_temp);
    bit reached;
    int sweep;
    real to_temp, gain_error;
    if (!$value$plusargs("sweep_cycles=%d", sweep)) sweep = SWEEP_CYCLES;
    start_case(name, at_corner, 13);
    ends_held = 1'b1;
    die_temp  = from_temp;
    to_temp   = from_temp < 0.0 ? CURVE_HOT : CURVE_COLD;
    configure(28.5 + 1.0 / M, ENABLE | DTC_ENABLE | LMS_ENABLE | PRESET_VALID, 1'b0, true_gain());
    wait_lock(RECOVERY_CYCLES, reached);
    check("lock_start", reached, $sformatf("no lock at %.0f C after the search", from_temp));
    cycles(1000);
    watch_pin_start();
    ramp(from_temp, to_temp, sweep);
    ramp(to_temp, from_temp, sweep);
    if (!lock) wait_lock(RECOVERY_CYCLES, reached);
    check("lock_end", lock, "no lock at the end of the sweep");
    check("regained", pin_rises == pin_falls && pin_relock_worst <= RECOVERY_CYCLES * TREF,
          $sformatf("%0d losses, %0d regained, longest %.1f us", pin_falls, pin_rises, pin_relock_worst / 1000.0));
    gain_error = dut.calibration.gain / 4096.0 / true_gain() - 1.0;
    check("gain_error", gain_error <= 0.03 && gain_error >= -0.03, $sformatf("gain error %.2f%%", gain_error * 100.0));
    check("held", pin_falls == 0 && rail_cycles == 0,
          $sformatf("%0d losses, %.1f us with the pin high and vctrl beyond 0.35 to 0.85 V", pin_falls,
                    rail_cycles * TREF / 1000.0));
    temperature_losses += pin_falls;
    recovery_searches  += searches_started;
    rail_cycles_total  += rail_cycles;
    track_steps_total  += track_steps;
    if (track_low < track_low_all)   track_low_all  = track_low;
    if (track_high > track_high_all) track_high_all = track_high;
    if (pin_relock_worst / 1000.0 > relock_us_worst) relock_us_worst = pin_relock_worst / 1000.0;
    $display("note %s %0d losses, longest relock %.1f us, %0d searches, vctrl %.3f to %.3f V with the pin high, %.1f us of it beyond 0.35 to 0.85 V, %0d trim steps over codes %0d to %0d, code %0d at the end",
             case_name, pin_falls, pin_relock_worst / 1000.0, searches_started, vctrl_low_locked, vctrl_high_locked,
             rail_cycles * TREF / 1000.0, track_steps, track_low, track_high, track);
    $display("note %s largest phase error with the pin high %.0f ps", case_name, error_peak * 1000.0);
    pin_watch = 1'b0;
  endtask

  // cycles until track moves, at most limit
  task automatic wait_step(input int limit, output int spent);
    logic [3:0] was;
    was   = track;
    spent = 0;
    while (track == was && spent < limit) begin
      @(posedge ref_clk);
      spent++;
    end
  endtask

  // filter, hold-off and enable of the trim, on comparator outputs set by the case
  task automatic case_track_counts();
    bit reached;
    int value, spent, first, second;
    start_case("track_counts", TYPICAL, 16);
    configure(25.6 + 1.0 / M, ENABLE | DTC_ENABLE | LMS_ENABLE | PRESET_VALID, 1'b1, true_gain());
    wait_lock(5000, reached);
    check("lock", reached, "no lock");
    cycles(500);
    watch_pin_start();
    lost_seen     = 1'b0;
    window_forced = 1'b1;

    // tracking off, window held
    apb_write(CONTROL, ENABLE | DTC_ENABLE | LMS_ENABLE | PRESET_VALID);
    window_force = 2'b10;
    cycles(2000);
    check("disabled", track == 4'd8, $sformatf("track %0d with tracking off", track));

    // windows shorter than the filter
    window_force = 2'b00;
    apb_write(CONTROL, ENABLE | DTC_ENABLE | LMS_ENABLE | PRESET_VALID | TRACK_ENABLE);
    repeat (4) begin
      window_force = 2'b10;
      cycles(250);
      window_force = 2'b00;
      cycles(20);
    end
    window_force = 2'b11;
    cycles(1000);
    check("filtered", track == 4'd8, $sformatf("track %0d after short and double windows", track));

    // one step after the filter, the next after the hold-off
    window_force = 2'b10;
    wait_step(2000, first);
    wait_step(3000, second);
    check("filter_count", track == 4'd10 && first >= 256 && first <= 262,
          $sformatf("first step after %0d cycles, track %0d", first, track));
    check("holdoff_count", second >= 1024 + 256 && second <= 1024 + 262, $sformatf("second step after %0d cycles", second));
    window_force = 2'b01;
    wait_step(3000, spent);
    wait_step(3000, spent);
    check("down", track == 4'd8, $sformatf("track %0d after two steps down", track));
    apb_read(STATUS, value);
    check("status", value[15:12] == track, $sformatf("status %h with track %0d", value, track));

    // at a code end the window stays asserted and nothing moves
    window_force = 2'b01;
    wait_step(8 * 1400, spent);
    repeat (7) wait_step(1400, spent);
    check("low_end", track == 4'd0, $sformatf("track %0d", track));
    wait_step(3000, spent);
    check("held_low", track == 4'd0 && spent == 3000, $sformatf("track %0d", track));
    window_force = 2'b10;
    repeat (15) wait_step(1400, spent);
    check("high_end", track == 4'd15, $sformatf("track %0d", track));
    wait_step(3000, spent);
    check("held_high", track == 4'd15 && spent == 3000, $sformatf("track %0d", track));
    check("lock_held", lock && !lost_seen && pin_falls == 0,
          $sformatf("pin %0d, %0d falls over 30 steps of the trim", lock, pin_falls));
    $display("note %s first step %0d cycles after the window, second %0d cycles after the first, %0d steps, largest phase error with the pin high %.0f ps",
             case_name, first, second, track_steps, error_peak * 1000.0);
    window_forced = 1'b0;
    pin_watch     = 1'b0;
  endtask

  // a trim too weak for the drift: at its end code the loop loses lock and the search runs
  task automatic case_track_end();
    bit reached;
    int loss_code;
    start_case("track_end_fast", FAST, 17);
    ends_held  = 1'b1;
    step_scale = 0.1;
    die_temp   = CURVE_COLD;
    configure(28.5 + 1.0 / M, ENABLE | DTC_ENABLE | LMS_ENABLE | PRESET_VALID, 1'b0, true_gain());
    wait_lock(RECOVERY_CYCLES, reached);
    check("lock_start", reached, "no lock at -40 C after the search");
    cycles(1000);
    watch_pin_start();
    ramp(CURVE_COLD, CURVE_HOT, SWEEP_CYCLES);
    ramp(CURVE_HOT, CURVE_COLD, SWEEP_CYCLES);
    loss_code = first_loss_track;
    if (!lock) wait_lock(RECOVERY_CYCLES, reached);
    check("end_code", loss_code == 15 && track_high == 15, $sformatf("lock lost at code %0d", loss_code));
    check("searched", pin_falls >= 1 && searches_started >= 1 && pin_rises == pin_falls,
          $sformatf("%0d losses, %0d regained, %0d searches", pin_falls, pin_rises, searches_started));
    check("lock_end", lock, "no lock at the end of the sweep");
    $display("note %s trim of %.1f%% a code: %0d losses at code %0d, %0d searches, code %0d at the end",
             case_name, 100.0 * step_scale * curve_track_step[FAST], pin_falls, loss_code, searches_started, track);
    pin_watch = 1'b0;
  endtask

  // trace
  bit debug_windows, debug_ratio;
  initial begin
    debug_windows = $test$plusargs("windows");
    debug_ratio   = $test$plusargs("ratio");
  end
  always @(posedge ref_clk) if (debug_windows && dut.detector.timer == 0 && !dut.detector.masked) $display("window %0t dev %0d sum %0d filled %0d", $realtime, dut.detector.deviation, dut.detector.window_sum_next, dut.detector.filled);
  always @(posedge dut.calibration.divide_start) if (debug_ratio) #0.1 $display("start %0t op %0d dividend %0d divisor %0d mode %0d", $realtime, dut.calibration.operation, dut.calibration.dividend_gain, dut.calibration.ratio_divider.divisor, dut.calibration.mode);
  always @(dut.calibration.ratio) if (debug_ratio) $display("ratio %0t %.3f engine %0d op %0d done %0d q %0d mode %0d early %0d", $realtime, dut.calibration.ratio/262144.0, dut.calibration.engine, dut.calibration.operation, dut.calibration.divide_done, dut.calibration.quotient, dut.calibration.mode, early);
  initial begin
    if ($test$plusargs("trace")) begin
      forever begin
        #1000;
        $display("trace %0t state %0d vforce %0d s %0d icp %0d vint %.4f f %.4f err %.1f ps lock %0d det %0d code %0d byp %0d trim %0d ratio %.2f",
                 $realtime, dut.state, vforce, {bank, band}, icp, vint, frequency_now, phase_error * 1000.0, lock,
                 dut.detector_locked, code, bypass, samp_trim, dut.calibration.ratio / 262144.0);
      end
    end
  end

  initial begin : cases
    real n;
    int i;
    string which;
    if (!$value$plusargs("cases=%s", which)) which = "all";

    if (which == "all" || which == "registers") case_registers();

    // corners offset against each other, so the three together step N by about 0.13
    if (which == "all" || which == "search") begin
      real step;
      if (!$value$plusargs("search_step=%f", step)) step = 0.4;
      for (i = 0; 22.4 + step * i < 28.8; i++) begin
        n = 22.4 + step * i;
        case_search(SLOW,    $sformatf("search_slow_%0d", i), n + 0.013);
        case_search(TYPICAL, $sformatf("search_typ_%0d", i), n + 0.147);
        case_search(FAST,    $sformatf("search_fast_%0d", i), n + 0.281);
      end
      case_search(SLOW,    "search_slow_lowest", 22.4);
      case_search(SLOW,    "search_slow_highest", 28.8);
      case_search(TYPICAL, "search_typ_lowest", 22.4);
      case_search(TYPICAL, "search_typ_highest", 28.8);
      case_search(FAST,    "search_fast_lowest", 22.4);
      case_search(FAST,    "search_fast_highest", 28.8);
      case_search(PLAN_FAST, "search_plan_steep_fast", 22.4);
    end

    if (which == "all" || which == "lock") begin
      case_preset_lock(SLOW,    "preset_lock_slow");
      case_preset_lock(TYPICAL, "preset_lock_typ");
      case_preset_lock(FAST,    "preset_lock_fast");
      case_frequency_error();
      case_retune();
    end

    if (which == "all" || which == "fail") begin
      case_failing_trim("stuck_sampler", TYPICAL, 25.5, 1.02e-3, 1);
      case_failing_trim("gain_above_range", TYPICAL, 28.5, 0.5e-3, -1);
      case_failing_trim("gain_below_range", TYPICAL, 23.0, 2.2e-3, -1);
    end

    if (which == "all" || which == "trim") begin
      case_healthy_trim("trim_x1_offset_m8",   SLOW,    23.0 + 1.0 / M,       -8.0e-3);
      case_healthy_trim("trim_x1_offset_m3",   SLOW,    23.0 + 1.0 / M,       -3.0e-3);
      case_healthy_trim("trim_x1_offset_p3",   SLOW,    23.0 + 1.0 / M,        3.0e-3);
      case_healthy_trim("trim_x1_offset_p8",   SLOW,    23.0 + 1.0 / M,        8.0e-3);
      case_healthy_trim("trim_x1_offset_p15",  SLOW,    23.0 + 1.0 / M,       15.0e-3);
      case_healthy_trim("trim_xq_offset_m8",   TYPICAL, 25.25 + 1.0 / M,      -8.0e-3);
      case_healthy_trim("trim_xq_offset_m3",   TYPICAL, 25.25 + 1.0 / M,      -3.0e-3);
      case_healthy_trim("trim_xq_offset_p3",   TYPICAL, 25.25 + 1.0 / M,       3.0e-3);
      case_healthy_trim("trim_xq_offset_p8",   TYPICAL, 25.25 + 1.0 / M,       8.0e-3);
      case_healthy_trim("trim_xq_offset_p15",  TYPICAL, 25.25 + 1.0 / M,      15.0e-3);
      case_healthy_trim("trim_xh_offset_m8",   FAST,    28.5 + 1.0 / M,       -8.0e-3);
      case_healthy_trim("trim_xh_offset_m3",   FAST,    28.5 + 1.0 / M,       -3.0e-3);
      case_healthy_trim("trim_xh_offset_p3",   FAST,    28.5 + 1.0 / M,        3.0e-3);
      case_healthy_trim("trim_xh_offset_p8",   FAST,    28.5 + 1.0 / M,        8.0e-3);
      case_healthy_trim("trim_xh_offset_p15",  FAST,    28.5 + 1.0 / M,       15.0e-3);
      case_cold_trim("trim_cold_slow_x1",  SLOW,    23.0 + 1.0 / M,        8.0e-3);
      case_cold_trim("trim_cold_slow_xh",  SLOW,    23.5 + 1.0 / M,       -8.0e-3);
      case_cold_trim("trim_cold_fast_xh",  FAST,    28.5 + 1.0 / M,        8.0e-3);
      case_cold_trim("trim_cold_fast_xq",  FAST,    25.25 + 1.0 / M,      -8.0e-3);
      case_cold_trim("trim_frame_cold_slow",  SLOW,    23.5 + 1.0 / M, -frame_decision(SLOW));
      case_cold_trim("trim_frame_cold_typ",   TYPICAL, 23.5 + 1.0 / M, -frame_decision(TYPICAL));
      case_cold_trim("trim_frame_cold_fast",  FAST,    23.5 + 1.0 / M, -frame_decision(FAST));
      case_high_trim("trim_frame_high_slow",  SLOW,    23.5 + 1.0 / M, -frame_decision(SLOW));
      case_high_trim("trim_frame_high_typ",   TYPICAL, 23.5 + 1.0 / M, -frame_decision(TYPICAL));
      case_high_trim("trim_frame_high_fast",  FAST,    23.5 + 1.0 / M, -frame_decision(FAST));
      case_background(8.0e-3);
      case_ratio_change();
    end

    if (which == "one") case_healthy_trim("trim_x1_offset_m8",   SLOW,    23.0 + 1.0 / M,       -8.0e-3);

    if (which == "all" || which == "fallback") begin
      case_fallback_lock("fallback_x1_m1ns",   23.0 + 1.0 / M,  -1.0, 1'b0);
      case_fallback_lock("fallback_x1_p1ns",   23.0 + 1.0 / M,   1.0, 1'b0);
      case_fallback_lock("fallback_xq_m1ns",   25.25 + 1.0 / M, -1.0, 1'b0);
      case_fallback_lock("fallback_xq_p1ns",   25.25 + 1.0 / M,  1.0, 1'b0);
      case_fallback_lock("fallback_xh_m1ns",   23.5 + 1.0 / M,  -1.0, 1'b0);
      case_fallback_lock("fallback_xh_m05ns",  23.5 + 1.0 / M,  -0.5, 1'b0);
      case_fallback_lock("fallback_xh_0ns",    23.5 + 1.0 / M,   0.0, 1'b0);
      case_fallback_lock("fallback_xh_p05ns",  23.5 + 1.0 / M,   0.5, 1'b0);
      case_fallback_lock("fallback_xh_p1ns",   23.5 + 1.0 / M,   1.0, 1'b0);
      case_fallback_lock("dtc_on_xh_m1ns",     23.5 + 1.0 / M,  -1.0, 1'b1);
      case_fallback_lock("dtc_on_xh_p1ns",     23.5 + 1.0 / M,   1.0, 1'b1);
    end

    if (which == "all" || which == "recovery") begin
      case_wide_retune(TYPICAL, "retune_wide_typ");
      case_wide_retune(SLOW,    "retune_wide_slow");
      case_wide_retune(FAST,    "retune_wide_fast");
      case_relock(TYPICAL, "relock_typ");
      case_relock(SLOW,    "relock_slow");
      case_relock(FAST,    "relock_fast");
      case_fallback_retune();
      case_search_failed();
    end

    if (which == "all" || which == "temperature") begin
      case_temperature(TYPICAL, "temperature_cold_typ",  CURVE_COLD);
      case_temperature(TYPICAL, "temperature_hot_typ",   CURVE_HOT);
      case_temperature(SLOW,    "temperature_cold_slow", CURVE_COLD);
      case_temperature(SLOW,    "temperature_hot_slow",  CURVE_HOT);
      case_temperature(FAST,    "temperature_cold_fast", CURVE_COLD);
      case_temperature(FAST,    "temperature_hot_fast",  CURVE_HOT);
    end

    if (which == "all" || which == "track") begin
      case_track_counts();
      case_track_end();
    end

    case_name = "bench";
    check("measured_settings", unmeasured_reads == 0,
          $sformatf("%0d model steps at a setting with no measured curve, in%s", unmeasured_reads, unmeasured_cases));
    check("locked_on_measured", scaled_locked_reads == 0,
          $sformatf("%0d model steps in lock at a setting whose curve at this temperature is scaled, in%s",
                    scaled_locked_reads, scaled_cases));
    check("cycles_compared", moduli_compared > 0 && codes_compared > 0,
          $sformatf("%0d moduli and %0d codes compared", moduli_compared, codes_compared));
    $display("note %0d moduli and %0d codes compared with the reference modulator", moduli_compared, codes_compared);
    if (which == "all" || which == "recovery") begin
      $display("retune_us_max = %0d", $rtoi($ceil(retune_us_worst)));
    end
    if (which == "all" || which == "recovery" || which == "temperature") begin
      $display("relock_us_max = %0d", $rtoi($ceil(relock_us_worst)));
      $display("recovery_searches = %0d", recovery_searches);
    end
    if (which == "all" || which == "temperature") begin
      $display("temperature_losses = %0d", temperature_losses);
      $display("rail_lock_us = %0d", $rtoi($ceil(rail_cycles_total * TREF / 1000.0)));
      $display("track_steps = %0d", track_steps_total);
      $display("track_code_min = %0d", track_low_all);
      $display("track_code_max = %0d", track_high_all);
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("done");
    $finish;
  end

endmodule

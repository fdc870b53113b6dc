Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the
requirements and the plan. Each finding below is a fault shown by a concrete case. The status
column says what covers the finding now and what that run gave; "not built" means the part that
carries the fix does not exist yet and the finding stands on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR-01
     - At the fast corner and 2.8 GHz a code launched on the rising edge of div_clk reached the
       DTC while the edge was still inside it, so 5 to 65% of edges took the next edge's code.
     - high
     - No register in the DTC. Code, bypass and p launch on the falling edge of div_clk, which
       div_out places after the DTC's latest output edge and well before the next rising edge.
     - dtc bench, codes alternating 0 and 1023 on successive edges from kit flip-flops on the
       falling edge (figure dtc.alt_error_ps). Run ``signoff sim`` dtc, schematic: 1.56, 1.69
       and 1.37 ps at typ, slow and fast, and no edge took another edge's code (closed).
   * - DR-02
     - Sign-sign LMS with 8 ps of static offset settled at -4.2% and ran to its limit at x = 1.
     - high
     - Mean-free regressor r - rbar, foreground trim at x = M/2+1, G in steps per reference
       period, pump mismatch and sampler offset budgeted at 3 ps each.
     - Logic bench cases trim_* at sampler offsets of -8, -3, 3, 8 and 15 ps at x = 1, M/4+1
       and M/2+1: gain error -0.26 to -0.48%, no failure flag (RTL in Icarus on a
       reference-rate loop model, logic.failures = 0). The model bench's LMS run places the
       sampler at its distance from the pump's lock point, measured at its corner in the loop's
       wiring; its figures are in the results table.
   * - DR-03
     - The first filter (C1 30 pF, C2 1.9 pF, R3 5 kohm, C3 1.6 pF) gave 45 degrees at 2.0 MHz
       once C3's load on C2 and the sampling delay were counted.
     - high
     - R1 11 kohm, C1 40 pF, C2 1.3 pF, R3 10 kohm, C3 0.4 pF, 61 degrees at 2.0 MHz.
     - tests/test_loopgain.py solves the whole ladder with the half-period delay: 45.1 degrees
       for the rejected filter, 61.4 degrees at 1.99 MHz for the adopted one, 62.6 and 58.8
       degrees at -30% and +30% gain (passes). The model bench's margin rows are pending.
   * - DR-04
     - The range of the gain word did not cover the DTC's LSB spread of 1.8:1 over corners.
     - high
     - Span 750 ps or more at fast with cap_bcs, LSB 1.45 ps or less at slow with cap_wcs,
       G/N from 190 to 520, code clamped, never wrapped.
     - dtc bench span and LSB at every corner, on the extracted layout (``.ci/run``, commit
       27c90d3): span 1051.7, 1344.9 and 817.8 ps at typ, slow and fast, step 1.315 ps at slow,
       so G/N spans 211 at slow and 3.6 GHz to 447 at fast and 2.8 GHz (met). The logic
       bench drives G/N beyond both ends of 190 to 520 (cases gain_above_range and
       gain_below_range): each ends in fallback with the flag set and lock held. Model LMS runs
       at the range ends were not run.
   * - DR-05
     - A 2^16-cycle record could not see the 119.2 Hz spur of x = 1.
     - high
     - 2^21-cycle spur runs, long FFT plus spectrogram, a reference-rate replay where ngspice
       is too slow.
     - tests/test_spurs.py: a 119.2 Hz tone over 2^21 samples within 1 dB, a chirp, unequal
       spurs in both orders, and short or garbled records, which raise. The spur bench runs a
       reference-rate replay over 2^21 cycles after the trim at the slow corner: -42.7, -43.4 and
       -43.5 dBc at x = 1, M/4+1 and M/2+1 (met, CI run of commit 18f9410). ``make replay-check``
       compares the replay with the ngspice model on a shared window of 2^16 cycles at slow and
       x = M/4+1 with the gain held: largest spur -57.91 dBc (model) and -57.92 dBc (replay) at
       244.1 kHz.
   * - DR-06
     - A lock detector that demanded equal counts chattered in fallback.
     - high
     - Lock after 8 windows within one count, loss of lock on a running sum of two counts.
     - Logic bench cases fallback_* with the divider edge moved by -1 to +1 ns at three x in
       fallback, and two with the DTC on: lock asserts and holds for 4096 cycles in each
       (logic.failures = 0). A model run that switches into fallback was not run.
   * - DR-07
     - Band search by Vmid counts picked a band that missed 2.9375 GHz.
     - medium
     - Keep the closer band, check the target between its Vlo and Vhi counts, else step one band.
     - Logic bench search_* sweep: 57 searches over N = 22.4 to 28.8 on the three corners'
       curves; vctrl for the programmed and calibration frequencies stays in 0.53 to 0.70 V
       (logic.failures = 0, plan curves, not the measured 64-setting table).
   * - DR-08
     - A binary band search could drive the divider to 4.7 GHz.
     - medium
     - Search from band 0 upwards; the divider is benched at 4.2 GHz.
     - band_search starts at s = 0 and steps upwards. div bench, moduli 16 to 31 at 4.2 GHz:
       no error at typ and fast; at slow the chain does not divide (DR-18), so row
       divider_moduli is pending.
   * - DR-09
     - A write of Nint and x while locked could tear across the clock crossing.
     - medium
     - Request and acknowledge handshake, both words loaded at a divider cycle boundary.
     - Logic bench case retune: Nint 10111 to 11000 while locked, every modulus that the divider
       receives and every ratio word checked, plus refused writes (logic.failures = 0).
   * - DR-10
     - The transistor loop has about 1,000 devices, so a full settling run takes 35 to 45
       minutes a corner.
     - medium
     - The two-run form of the specification in CI, the full run kept as a make target.
     - The loop bench logs its own CPU time (cpu_s, settle_cpu_s, check_cpu_s). CI run of commit
       18f9410: 1213, 1101 and 1199 s for 96 settling cycles at typ, slow and fast, 601 s for the
       model comparison and 1303 s for the ten transistor cycles at typ, 3542 s in all. The model's
       block runs now go beside the settling run, and the other benches run at nice 10, so the
       loop runs keep a core each in CI. A full run is recorded with ``make loop-full`` and was not
       run.
   * - DR-11
     - The ring's noise was budgeted at room temperature.
     - low
     - Budget at 125 C: 2.7 ps with the DTC on, 12 ps in fallback.
     - jitter bench at the slow corner (estimates, schematic): 9.5 ps with the DTC on and
       10.4 ps in fallback. The ring alone gives 9.45 ps, because its measured noise is
       -78.4 dBc/Hz at 1 MHz, not the -90 of the budget. The edge noise of ref_buf, the PFD and
       the DTC is not included yet (pending as noise_edges).

Second review
-------------

These cases were found later by reading the plan and the specification. Each held for the plan
as written. DR-12 and DR-16 were run here; DR-13 to DR-15 concern parts not built yet and were
checked against the plan's text only.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR-12
     - A band chosen at -40 C can drift out of the fine range as the chip heats to 125 C, since
       band centres are 7% apart and the tail current alone may move by 5%.
     - high
     - Size the fine range for the band spacing plus the drift at a fixed band code over
       temperature and supply, and report that drift.
     - The ring's swing reference has a share of rhigh whose coefficient cancels the ring's own.
       The vco bench reads a drift from -40 to 125 C at a fixed setting of -5.3% at typ, -2.7% at
       slow and -7.1% at fast (schematic), so it stays open at typ and fast (band_drift on the
       pending list, three attempts recorded). The bench prints drift_pct and the fine-range
       margin (DR-23).
   * - DR-13
     - With 8 ps of total offset and 2.1 ps of jitter, a healthy trimmed sampler changes sign
       about 0.3 times in 4096 cycles, so the no-change rule flags failure and bypasses the DTC.
     - high
     - Apply the no-change rule only at the start of the foreground trim, with G offset by
       about 10% so that a working sampler must toggle, and never in background operation.
     - dtc_cal applies the no-change rule only in the first 4096 updates of the foreground trim.
       Logic bench case background_offset (8 ps offset, 0.5 ps noise, 20000 cycles in background):
       no fallback, lock held (logic.failures = 0).
   * - DR-14
     - Band search accepts a band for the programmed frequency, but the trim at x = M/2+1 can
       then need a frequency beyond the band's Vhi.
     - medium
     - Search for the midpoint of the programmed and calibration frequencies and accept a band
       only if both lie between its Vlo and Vhi counts.
     - band_search checks both frequencies between the kept setting's Vlo and Vhi counts, else
       steps one setting. Logic bench search_* sweep (logic.failures = 0).
   * - DR-15
     - lock is asserted while the output runs at the calibration frequency during the trim,
       1.8% away from the programmed one.
     - medium
     - Hold lock low until the programmed x is loaded and lock is detected again, and skip the
       foreground trim when the gain is preset.
     - The sequencer holds the pin low until lock is seen at the programmed x. Every trim case of
       the logic bench checks the pin low while the ratio in use is not the programmed one
       (logic.failures = 0).
   * - DR-16
     - In the two-run form a settling run on the model would compare the model with itself, and
       ten transistor cycles cannot show a settled response.
     - high
     - In the settling run only the oscillator and the divider are behavioural, every other
       analog block is transistors, and lock error comes from that run.
     - Fixed in the loop bench: ref_buf, dtc, pfd, cpump, loop_filter, bb_sampler, bias and the
       kit buffers are transistors in the settling run, and lock_error_ps comes from it: 5.93,
       13.99 and 9.45 ps at typ, slow and fast over the last 32 of 96 settling cycles (CI run,
       commit 18f9410). The model runs from the same preset and step and differs from the
       settling run by at most 9.1, 16.2 and 9.5% of the step (row model_agreement, met). The
       earlier difference of about 200% had two causes, each with its note: the settling run's
       first divided edge came 10 ns before the first reference edge, so the pump pulled vctrl
       away from its preset, and the model's pump charge was measured to 40 ps only and
       extended with the small-error slope, while the pump's charge grows more slowly past it.

Review of the first transistor loop
-----------------------------------

The first loop's blocks were read as netlists and their figures compared with the plan, and the
changed plan was read once more by a reviewer who had no part in it. Figures below are schematic
with estimated wire loads unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR-17
     - The ring's coarse range followed rppd, cap_cmim and temperature: band 0 started at
       3.14 GHz at fast and two bands overlapped by 1.45% at slow.
     - high
     - A 3-bit cap_cmim bank on every ring node beside the eight tail-current bands, 64 settings
       s = 8 bank + band with the frequency rising in s, and a temperature-compensated swing
       reference.
     - vco bench rows range_low, range_high and band_overlap at every corner (figures in the
       results table). band_overlap is met at every corner and at ss_bcs since the band current
       follows the coarse current and bank bits 1 and 2 were made smaller: 7.64, 4.39 and 13.18%
       at typ, slow and fast with the ring's trim at code 8 (CI run of commit 5e24ddd), 4.20% at
       ss_bcs before the trim (closed).
   * - DR-18
     - The divider did not divide at the slow corner.
     - high
     - First cell of its own, slower cells with gain.
     - div bench row divider_moduli. Still missed at slow after three recorded attempts: at
       1.14 V the load swing, the data pairs' gate-source voltage (about 0.58 V with body
       effect) and the clock pairs do not fit, while the same chain toggles at 1.425 V. The fix
       that remains is a supply of its own for the chain with a level shift in div_out, which
       changes the divider's ports and is not built.
   * - DR-19
     - The loop miscounted at the fast corner though the divider bench counted right.
     - high
     - p launched by four kit flip-flops beside the chain in pll_top on the falling edge of
       div_clk.
     - The first loop's failure was not reproduced with the present chain: the divider bench's
       deck at fast counts every modulus right with either launch, with about 75 ps to spare
       through the buffers and 270 ps through the flip-flops. Loop bench row
       lock_corners_cycles at every corner (results table). gaitsynth_logic hands over p on the
       falling edge of its step, and the code of each edge carries the residue of the step whose
       cycle that edge closes, two falling edges later. The logic bench takes p through a
       falling-edge register as pll_top does and checks every counted modulus and every code
       against a reference modulator (416 checks, 0 failures, CI run of commit 18f9410).
   * - DR-20
     - The DTC's receivers bowed the transfer: INL 11.6, 15.5 and 6.7 ps at typ, slow and fast.
     - high
     - Constant-slope stage: a capacitor DAC sets the start voltage of one ramp node while
       div_clk is low, and a steered constant current discharges it, so the receiver sees one
       slope at every code.
     - dtc bench on the extracted layout (``.ci/run``, commit 27c90d3): INL 1.18, 0.94 and
       1.08 ps at typ, slow and fast, and 1.53 to 2.96 ps over ten mismatch samples at typ, over
       44 of the 1024 codes (every coarse step, codes 0 and 1023 and 11 codes with fine bits set;
       the other codes are not measured); latest edge 0.349 ns before div_clk falls at slow.
   * - DR-21
     - The 4-bit pump code could not hold the loop gain over the measured Kvco spread, and the
       PFD's gain near lock was about twice Icp.
     - medium
     - 7-bit pump code of ib/25 units, code = round(1.810e9 / (Kvco / N)) for Kvco/N from 14.2 to
       108.6 MHz/V with rounding of 3% or less, from the gain of 2.41 times Icp at the pump's lock
       point with the PFD driven as in the loop; the filter designed for that gain (R1 4.96 kohm,
       C1 70 pF, C2 2.25 pF, R3 4 kohm, C3 0.75 pF).
     - tests/test_pump_code.py, tests/test_loopgain.py and tests/test_rtl_band_search.py. The
       band search takes Kvco as the slope at the lock point of the quadratic through its Vlo,
       Vmid and Vhi counts over 4096 reference cycles, because the chord between Vlo and Vhi put
       the loop gain at 0.84 to 1.12 of design at slow on the measured curves. Logic bench
       search_* sweep on the vco bench's tuning curves (Kvco/N 16.7 to 44.7 MHz/V) and
       search_plan_steep_fast on the plan's 2.4 GHz/V curve (107 MHz/V) hold Icp_eff Kvco/N
       within 0.9 to 1.1 of design at unit currents +-5% (logic bench, 697 checks, 0 failures,
       ``signoff sim`` on commit e89dfda).
       The model and response benches take the gain at the lock point in the loop's wiring at the
       preset and at the window's thresholds (pump code note), and judge the crossover at all
       three. At ss_bcs and ff_wcs the gain leaves the band (pending crossing_bandwidth).
       Model rows bandwidth_low, bandwidth_high and phase_margin (results table).
   * - DR-22
     - A static lock-point offset of up to 15 ps stalled the sign-LMS.
     - high
     - Balanced dn path in the PFD; a 5-bit sampler clock trim with its own sign loop.
     - pump bench: lock-point offset 2.0 ps at typ (hand run), 9.3 ps at slow and 4.4 ps at fast
       (``signoff sim`` pump), so the 3 ps budget is met at typ only (pump_offset on the pending
       list, three attempts recorded). The trim spans 50.0, 68.7 and 39.6 ps at typ, slow and
       fast, monotonic (``signoff sim`` sampler). Taken together at the PFD's pins in the loop's
       wiring, the sampler's decision at code 16 lies 0.18, -1.58 and -1.00 ps from the pump's
       lock point (model row sampler_reach, ``signoff sim`` model). Logic bench trim cases at
       offsets up to 15 ps and at those distances: gain error within 0.5%.
   * - DR-23
     - The fine range did not hold half a coarse step plus drift plus fref/4.
     - high
     - Each half of the fine range sized for half the largest coarse step, the drift and fref/4.
     - vco bench prints fine_margin_pct, a row of the project's own (fine_margin): -2.23, -2.59
       and -1.04% at typ, slow and fast (CI run of commit 5e24ddd), missed. At slow the setting
       nearest 2.8 GHz is now inside the output range, so its drift counts. The drift over
       temperature is now followed by the ring's trim in closed loop (DR-29). A fine current of two
       fifths of the coarse current with 1.3 kohm source resistors meets it at every corner on
       the vco bench, and holds the jitter and model rows at slow, but raises Kvco 2.1 to 2.5
       times and takes the top settings above the divider's 4.2 GHz at fast. It is not in the
       netlist. Three attempts are recorded.
   * - DR-24
     - The lock pin could not rise within 8 us from preset codes.
     - high
     - With a preset gain the loop closes at the programmed x and the first lock releases the
       pin; the mask is 1 us.
     - Logic bench cases preset_lock_*: 3.46, 3.17 and 3.06 us at slow, typ and fast. Model row
       lock_time (results table).
   * - DR-25
     - The lock detector accepted a 2% frequency error.
     - medium
     - Lock when the running sum of (count - 32) over eight windows stays within +-1.
     - Logic bench case frequency_error (div_clk at 32.64/32 of ref_clk for 6000 cycles): lock
       never asserts (logic.failures = 0).
   * - DR-26
     - out_buf stopped at 3.6 GHz at slow process, 1.14 V and -40 C.
     - medium
     - Inputs ac coupled onto a gate bias of two thirds of vdd, and a resistor-loaded
       preamplifier ahead of the mirror stage.
     - out_buf testbench rows outbuf_duty, outbuf_swing and outbuf_cold (slow corner at -40 C)
       (results table).
   * - DR-27
     - The code path divided G by N in one div_clk cycle.
     - medium
     - The trim works on G/N, which a serial divider forms from the preset and rescales on a
       ratio change, so the div_clk path holds one multiply.
     - Logic bench case ratio_change (x changed twice while the trim runs, every code checked
       against the reference formula). Setup slack of the flow is not run yet (the flow rows are
       pending); an OpenSTA estimate on an unbuffered netlist gives -2.2 ns on the code path at
       the slow corner.

Review of the logic, model and corners
--------------------------------------

The landed logic, model and corner repairs were read as netlists, RTL, model and benches against
their CI figures by one more reviewer who had no part in them, by reading and small calculations.
Figures below are schematic with estimated wire loads unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR-28
     - The divider gives no div_clk at any 1.14 V corner or crossing, and at ff_wcs every odd
       modulus counted one more.
     - high
     - A latch with one level fewer in all four cells; the swallow path's timing at fast and cold
       found by a run; vco_buf's 300 mVppd held into its real loads.
     - div bench row divider_moduli, now driven from vco_buf with out_buf beside the first cell
       as in the loop. Open. Three more attempts, the first with the clock devices as the
       latches' current sources, gave the first div_clk at 1.14 V but no swallow (six attempts
       recorded). The ff_wcs count was traced by a run to the first cell's q peaking only 40 to
       60 mV above the swallow latch's reference, not to the swallow timing, and no single
       reference serves both signals over the corners. The drive from vco_buf shows misses at
       typ and fast as well. Loop row lock_corners_cycles at slow stays at 10. vco_buf with
       700 ohm loads gives 325 mVppd at slow but is not in the netlist. The project row at slow
       and -40 C comes with a divider that divides there. Attempt 7, current-stealing CML
       latches with no shared reference, does not toggle at slow. Attempt 8, a chain of TSPC
       2/3 cells outside the plan's CML cell, counts 16 to 31 at 4.2 GHz at every corner and
       crossing with 0.63 to 0.81 mA when clocked at full swing. Attempt 9 puts a clock stage
       on vdd_osc ahead of it. The chain then counts right at typ, fast, slow_cold, fast_hot_low
       and ff_wcs, but not at slow or ss_bcs, where its p path has about 1% of the cycle of
       timing margin, and stage and chain draw 4.00 mA at fast (hand runs, schematic). Nine
       attempts are recorded.
   * - DR-29
     - A lost lock or a retune was never recovered.
     - high
     - A write outside the kept setting's reach, and a loss of lock in run after a bounded wait,
       rerun the band search with the trim held; drift tracked by the logic through a 4-bit ring
       trim and a window comparator on vctrl.
     - Logic bench cases at every corner's curves: retune 22.4 to 28.8 and back, relock after a
       charge dump and after a filter short, and temperature sweeps -40 to 125 C and back after a
       search at either end, on the vco bench's tables at -40 and 125 C (figures retune_us_max,
       relock_us_max, temperature_losses, results table). Retune and relock closed. Over
       temperature the logic steps the ring's trim by one code whenever vctrl leaves 0.45 to
       0.75 V, and the sweeps hold lock at the trim steps that the vco bench measures (project
       rows temperature_lock and temperature_rail). Closed in the logic bench; the drift of a
       fixed setting itself stays over the plan's 3% (band_drift).
   * - DR-30
     - The jitter figure took the typical pump gain and left out divider, div_out and bias noise.
     - high
     - Jitter at the measured gain and the worst vctrl, with those sources added.
     - jitter bench at slow, row jitter_dtc. Built: the bench takes the PFD and pump gain and
       Kvco measured at each vctrl, and adds divider, div_out and bias noise. Open with DR-36
       and DR-37.
   * - DR-31
     - The spur replay had a linear pump, no mismatch or sampler offset, a 33-point DTC table and a
       floating-point trim.
     - high
     - Measured pump curve, mismatch and offset, the DTC's delay at every code, a trim bit-exact
       to the RTL.
     - spur bench at slow, row spur; spur_mismatch over the DTC's ten mismatch samples. Built: the
       replay takes the measured pump curve and sampler offset, the DTC at every code and a trim
       held bit-exact to rtl/dtc_cal.sv by an Icarus test. The nominal row is met; spur_mismatch
       misses on four of ten samples and is open (pending).
   * - DR-32
     - The LMS rows started from 1.10 of the corner's own gain, and the foreground trim had a
       fixed length.
     - medium
     - Rows from the reset gain; the foreground ends on convergence or a bounded count.
     - model rows lms_error and lms_time, now from the reset gain at every corner, with a
       foreground trim that ends on convergence and fails after 16384 cycles. Closed.
   * - DR-33
     - The pump's lock point moves with vctrl and leaves the sampler's trim at ff_wcs.
     - high
     - Up and down held equal over the output range.
     - pump bench, now run through at every corner and crossing with the lock point at 0.35, 0.6
       and 0.85 V. Open. The up and down currents agree within 0.35% from 0.3 to 0.8 V; the
       movement comes from the order in which the PFD hands each pulse's two ends between the
       dummy and main switches, whose turn-on levels move with vctrl. Worst -27.1 ps at ff_wcs
       and 0.35 V. Three drive schemes recorded; the best holds 0.1 fC at typ, fast and ff_wcs but
       needs a dummy amplifier with headroom above 0.7 V at 1.14 V. Attempt 7 built that amplifier
       (NMOS and PMOS input pairs, dum within 1.4 mV of out from 0.3 to 0.9 V at slow). With it
       the hand-over order alone sets the lock point, and no drive tried beat the present pump at
       every corner, so the netlist is unchanged (seven attempts recorded).
   * - DR-34
     - CI has no room for the layout and the flow.
     - high
     - CPU found before the layout lands.
     - Every bench now prints cpu_s, and the README gives each bench's CPU from the CI run. The
       pump bench costs about half its former CPU. The vco bench's tables at -40 and 125 C and
       the logic bench's new cases add CPU, so the cut is still open.

Review of the slow-corner work and the drawn DTC
------------------------------------------------

The landed design of the slow-corner work was read against a clean CI run of it (fresh clone,
empty HOME, nothing else on the machine: 55 min 35 s, 387 min of CPU, 28 of 36 items of the main
configuration and SIGNOFF PASS on the drawn DTC) and against cases that the benches did not run.
Figures below are schematic with estimated wire loads unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR-35
     - The divider's form and budget can't meet the slow corner. Seven CML latch forms give no
       count at ss, 1.14 V, 125 C, and the best CMOS chain missed p = 7 and 15 at slow behind a
       real clock and needed 4.0 mA with its clock stage at fast.
     - high
     - The divider is chosen by runs between a CML first cell with its own clock buffer ahead of
       CMOS cells, and a CMOS chain behind a clock stage with bias-cell tails and a p path with
       margin. vco_buf 1.5 mA and the divider with its clock stage 4.5 mA at fast.
     - div bench, row divider_moduli, with a high-time sweep at slow; loop row
       lock_corners_cycles at slow; project row div_cold. Open. Both forms were run by hand on
       the schematic (attempts 10 onwards in the record). Form (a), a CML first cell behind a clock buffer of its own ahead of TSPC cells, counts every modulus at slow with p changing every cycle but misses at fast and gives 2.0 ns of high time. Form (b), the TSPC chain behind a clock stage with bias-cell tails, counts every modulus at slow, typ, fast, slow_cold and ss_bcs with 4.33 mA at fast, once div_clk rises with the last cell's modulus output. Its div_clk still leaves too little low time before the next rising edge for the falling-edge launch. Neither is in the netlist yet,
       so the div bench, lock_corners_cycles at slow and the project row div_cold are unchanged.
   * - DR-36
     - The ring and its reference set the jitter: 15.43 ps at slow, of which the ring 11.90 ps and
       the bias cell's noise through the mirror gate line 9.74 ps.
     - high
     - Twice the stage current at the same swing, the mirror gate line filtered below the
       crossover, the bias noise taken at the filtered line.
     - jitter bench, row jitter_dtc. Open. A ring with every stage at twice the current and
       the mirror gate line behind 400 kohm of rhigh and 24 pF of cap_cmim (1.46 nV/rtHz at
       1 MHz at slow against 42.2 at ibias), with a jitter bench that takes the bias noise at
       the filtered line, gave 8.13 ps in a clean CI run of commit 8f0b789. It is not in the
       netlist, because in that run the loop bench's whole-synthesizer transient at fast ran for
       over 50 minutes of CPU (attempt 4 of the jitter row's record). The row stays at 15.43 ps.
   * - DR-37
     - The jitter's worst vctrl (0.85 V) lies outside the 0.45 to 0.75 V that trim tracking holds
       in run.
     - medium
     - Judged at the window thresholds measured at the corner and Vmid; 0.35 and 0.85 V printed.
     - jitter bench. Open. The bench judged at the window thresholds measured at the corner and
       Vmid was built with the ring of DR-36 and left with it (8.13 ps at the upper threshold,
       8.63 ps at 0.85 V). The pump bench now prints the lock point at the two thresholds:
       9.97 and -4.79 ps at slow (``signoff sim`` pump at slow, commit 6553355), inside the
       sampler's 67.9 ps trim span there.
   * - DR-38
     - The spur margin collapses at the top of the N range: -35.69 dBc at Nint = 28 against
       -42.7 at Nint = 23, with the pump's up/down mismatch 10.7% at code 81.
     - high
     - Spur row at Nint 22, 23 and 28; pump mismatch 2% or less at every code the rule picks.
     - Open, not yet built (pending spur_nint and pump_codes).
   * - DR-39
     - Documents drifted from the runs: the README gave 9.35 ps of jitter where CI printed 15.43,
       and a pending row gave a CI time measured with other work on the machine.
     - medium
     - Every figure from one named clean CI run with nothing else on the machine.
     - README results table and signoff/pending, read against the log of that run. Open. The README and the datasheet still give the figures of commit 5e24ddd, because the
       clean CI run of this work (commit 8f0b789) held a ring that is not landed.
   * - DR-40
     - The lock pin says locked when the loop is not: a 1 us reference gap leaves it high while
       vctrl falls to 0 V, and a write within the kept setting keeps it high through a 2.6 ns
       phase transient.
     - high
     - A reference-loss detector on div_clk that drops the pin and sets a status bit; the pin
       falls on every FREQUENCY write and rises on the next lock.
     - Open, not yet built (pending reference_loss and lock_pin_write).

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - LF-01
     - The sampler decided 46 ps (typ) and 68 ps (slow) after the pump's lock point, beyond its
       trim.
     - high
     - Slew capacitor on its reference pin removed.
     - Model row sampler_reach, rows lms_error and lms_time, logic bench trim_frame cases.
       Closed.
   * - LF-02
     - Crossover judged only at the preset, with the pump bench's PFD drivers.
     - medium
     - Loop-wiring gain at the lock point, preset and window thresholds; the code rule takes it.
     - Model and response bandwidth rows: met at three corners (CI, commit 27c90d3); open at ss_bcs, ff_wcs.

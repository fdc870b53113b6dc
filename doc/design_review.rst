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
     - Not built: the LMS update, its model runs with offsets of 3 and 8 ps, and the logic
       bench cases are pending.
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
     - dtc bench span and LSB at every corner. Run ``signoff sim`` dtc, schematic: span 1039.8,
       1333.4 and 803.0 ps at typ, slow and fast, step 1.303 ps at slow, so G/N spans 213 at slow
       and 3.6 GHz to 455 at fast and 2.8 GHz (met). Model LMS runs at the range ends are pending.
   * - DR-05
     - A 2^16-cycle record could not see the 119.2 Hz spur of x = 1.
     - high
     - 2^21-cycle spur runs, long FFT plus spectrogram, a reference-rate replay where ngspice
       is too slow.
     - Not built: the spur code and its tests are pending.
   * - DR-06
     - A lock detector that demanded equal counts chattered in fallback.
     - high
     - Lock after 8 windows within one count, loss of lock on a running sum of two counts.
     - Not built: lock_detect and its bench cases are pending.
   * - DR-07
     - Band search by Vmid counts picked a band that missed 2.9375 GHz.
     - medium
     - Keep the closer band, check the target between its Vlo and Vhi counts, else step one band.
     - Not built: band_search is pending.
   * - DR-08
     - A binary band search could drive the divider to 4.7 GHz.
     - medium
     - Search from band 0 upwards; the divider is benched at 4.2 GHz.
     - div bench, moduli 16 to 31 at 4.2 GHz. Run ``signoff sim`` div, schematic: no error at
       typ and fast. At slow the chain does not divide at all, so row divider_moduli is pending.
   * - DR-09
     - A write of Nint and x while locked could tear across the clock crossing.
     - medium
     - Request and acknowledge handshake, both words loaded at a divider cycle boundary.
     - Not built: regs and the crossing are pending.
   * - DR-10
     - The transistor loop has about 1,000 devices, so a full settling run takes 35 to 45
       minutes a corner.
     - medium
     - The two-run form of the specification in CI, the full run kept as a make target.
     - The loop bench logs its own CPU time (cpu_s, settle_cpu_s, check_cpu_s). Run of CI at typ:
       1699 s for 200 settling cycles with the behavioural oscillator and divider, 799 s for the
       ten cycles on transistors, 2795 s in all (1558 to 1733 s settling at slow and fast). A full run would take about 2.6 hours
       (estimate from the ten-cycle run, recorded with ``make loop-full``).
   * - DR-11
     - The ring's noise was budgeted at room temperature.
     - low
     - Budget at 125 C: 2.7 ps with the DTC on, 12 ps in fallback.
     - Not built: the jitter bench is pending.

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
     - The vco bench prints drift_pct, fine_range_pct, band_step_pct and drift_margin_pct. Run
       ``signoff sim`` vco, schematic: drift -9.9, -11.2 and -10.9% from -40 to 125 C at typ,
       slow and fast, margin -0.8, -10.1 and +2.5%. Still open: the ring needs a coarse step that
       does not scale with rppd and cap_cmim (listed as band_drift on the pending list).
   * - DR-13
     - With 8 ps of total offset and 2.1 ps of jitter, a healthy trimmed sampler changes sign
       about 0.3 times in 4096 cycles, so the no-change rule flags failure and bypasses the DTC.
     - high
     - Apply the no-change rule only at the start of the foreground trim, with G offset by
       about 10% so that a working sampler must toggle, and never in background operation.
     - Not built: the LMS and its failure rule are pending with this rule in their description.
   * - DR-14
     - Band search accepts a band for the programmed frequency, but the trim at x = M/2+1 can
       then need a frequency beyond the band's Vhi.
     - medium
     - Search for the midpoint of the programmed and calibration frequencies and accept a band
       only if both lie between its Vlo and Vhi counts.
     - Not built: band_search is pending with this rule.
   * - DR-15
     - lock is asserted while the output runs at the calibration frequency during the trim,
       1.8% away from the programmed one.
     - medium
     - Hold lock low until the programmed x is loaded and lock is detected again, and skip the
       foreground trim when the gain is preset.
     - Not built: the sequencer and lock_detect are pending with this rule.
   * - DR-16
     - In the two-run form a settling run on the model would compare the model with itself, and
       ten transistor cycles cannot show a settled response.
     - high
     - In the settling run only the oscillator and the divider are behavioural, every other
       analog block is transistors, and lock error comes from that run.
     - Fixed in the loop bench: ref_buf, dtc, pfd, cpump, loop_filter, bb_sampler, bias and the
       kit buffers are transistors in the settling run, and lock_error_ps comes from it (12.6,
       15.5 and 10.0 ps at typ, slow and fast in the run of CI). model_agreement stays pending until the model exists.

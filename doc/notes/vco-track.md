# Oscillator tracking: ring trim and vctrl window

A fixed coarse setting drifts by -2 to -7% from -40 to 125 C, which the fine range cannot hold. The ring therefore has a 4-bit frequency trim, and a window comparator on vctrl tells the logic when vctrl leaves the middle of the fine range. The logic then steps the trim by one code with the loop closed, and each step is small enough for the loop to follow without losing lock.

## Ring trim

The tail reference (xn_tref) is fed by a copy of the coarse current (xp_coarsec) and by the part of the fine current that vctrl steers into it. The trim adds four binary units of 1, 2, 4 and 8 fingers of 0.5u/0.5u to that node. The units mirror the tail reference's own current: one finger of xn_tref (xn_tsense, a third of its current) feeds a PMOS diode of fifty unit fingers (xp_tsense), so a unit is about 1% of the current into the tail reference. Each unit is steered by its bit either into the tail reference (an NMOS switch, on while the bit is high) or to vss (a PMOS switch, on while the bit is low), so it never leaves saturation and a step has no start-up transient.

Because the units sense the current that they add to, the tail current at code k is the current without trim divided by (1 - k g), where g is the share of one unit. A step then adds about the same percentage of the current at every code, and the growing share makes up for the ring's frequency rising more slowly than its current at the top of the range. The positive loop gain k g stays below 0.16. The copy of the coarse current and the fine current are both 0.93 of their former size, and code 8 brings both back, so the frequency and Kvco at code 8 stay as before.

| Port | Description |
|---|---|
| t0 to t3 | trim code, 1.2 V CMOS from kit buffers, t0 the LSB |

Code 8 (t3 alone) is the reset code and gives the former ring's frequency. The frequency rises with the code by about 1% a step at typ, and codes 0 and 15 lie about 7% below and above code 8.

## Window comparator

vctrl_win contains two continuous-time comparators on vdd. Their thresholds come from a ladder of five equal 100 kohm rhigh segments between the bias cell's vlo and vhi, tapped at a fifth and four fifths of the fine range (0.45 and 0.75 V). The ladder draws about 1 uA from the vhi and vlo regulators.

| Port | Description |
|---|---|
| vdd, vss | 1.2 V supply, ground |
| vctrl | loop filter output, 5.5 fF of gate load at 0.6 V (typ) |
| vlo, vhi | regulated ends of the fine range from the bias cell |
| win_lo | high while vctrl is below 0.45 V |
| win_hi | high while vctrl is above 0.75 V |

The low comparator has a PMOS input pair, since 0.45 V is too close to ground for NMOS inputs at the slow corner, and the high comparator an NMOS pair. Each has a mirror load, a second gain stage at twice the mirror's density (for zero systematic offset) and an output inverter. The comparators have no hysteresis. The logic samples both outputs on ref_clk through two flip-flops and filters them. The cell draws 7 to 18 uA, most at hot corners, where the 360 kohm rhigh bias resistor is lowest.

The cell is placed in phase_path beside the bias cell, and win_lo and win_hi leave pll_top after div_clk. The trim enters pll_top as l_t0 to l_t3 after l_bank2, each through a kit sg13g2_buf_2.

## Testbench

The vco testbench holds the trim at code 8 in every run of the tuning table. One more run at the loop setting (the setting nearest 3.5625 GHz at 0.6 V) holds vctrl at 0.6 V and steps the trim through codes 0, 1, 7, 8, 9, 14 and 15, one segment each, as the band runs step the bands. These codes give the largest and smallest step in percent (at the two ends of the range) and the steps on either side of the reset code. The frequencies are written to track.csv (corner, code, frequency_hz) in the run folder.

The window thresholds come from two small decks. The first finds the operating point of the bias cell with vctrl_win on its vlo and vhi, and the second sweeps vctrl in .dc through vctrl_win alone, with vlo and vhi held at those levels. A threshold is the vctrl at which an output crosses vdd/2.

| Figure | Meaning |
|---|---|
| track_reset_ghz | frequency at code 8 in the trim run |
| track_step_min_pct, track_step_max_pct | smallest and largest step of one code, in % of the lower code's frequency |
| track_span_low_pct, track_span_high_pct | code 0 and code 15 against code 8 |
| win_lo_v, win_hi_v | window thresholds |
| win_vlo_v, win_vhi_v | the bias cell's vlo and vhi under the window cell's load |
| win_ua | supply current of vctrl_win at vctrl 0.6 V |
| track_cpu_s | CPU of the trim run and both window decks |

## Results

The vco bench (`signoff sim` at each corner, schematic with estimated wire loads) gave the figures below on the netlist of commit 468681e. The runs started from commit 87b7298 (typ) and from later commits that changed only documents (slow, fast and the crossings). The former figures are those of the vco bench on commit ebf590a with no trim.

| Figure | typ | slow | fast |
|---|---|---|---|
| loop_setting | 34 | 55 | 13 (14 before) |
| track_reset_ghz | 3.5565 | 3.5369 | 3.5579 |
| track_step_min_pct | 0.946 | 0.735 | 1.181 |
| track_step_max_pct | 0.984 | 0.779 | 1.216 |
| track_span_low_pct | -7.37 | -5.84 | -9.08 |
| track_span_high_pct | +7.02 | +5.43 | +8.80 |
| win_lo_v | 0.4515 | 0.4615 | 0.4445 |
| win_hi_v | 0.7485 | 0.7645 | 0.7375 |
| win_ua | 11.4 | 10.5 | 14.2 |
| track_cpu_s | 37 | 31 | 58 |

At code 8 the tuning figures stay close to the former ones. The trim raises the frequency that a unit adds at -40 C more than at 125 C, which makes the drift of a fixed setting up to 0.3 percentage points more negative, and Kvco rises by up to 5% at slow.

| Figure | typ | former | slow | former | fast | former |
|---|---|---|---|---|---|---|
| fmin_ghz | 1.892 | 1.880 | 1.473 | 1.471 | 2.644 | 2.604 |
| fmax_ghz | 5.569 | 5.569 | 4.086 | 4.089 | 7.794 | 7.767 |
| overlap_min_pct | 7.64 | 7.60 | 4.39 | 4.07 | 13.18 | 13.17 |
| order_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| usable_settings | 15 | 15 | 17 | 17 | 14 | 15 |
| kvco_loop_mhz_per_v | 877 | 870 | 603 | 574 | 1102 | 1101 |
| drift_pct | -4.59 (setting 34) | -4.54 (34) | +2.97 (39) | -2.06 (55) | -6.76 (13) | -6.64 (14) |
| fine_margin_pct | -2.23 | -2.24 | -2.59 | -2.01 | -1.04 | -0.90 |
| ring_ma | 2.13 | 2.08 | 1.97 | 1.93 | 2.25 | 2.18 |
| buf_ma | 1.009 | 1.009 | 0.900 | 0.900 | 1.151 | 1.151 |
| cpu_s | 1915 | 2227 | 1483 | 1790 | 1093 | 1423 |

At slow the setting nearest 2.8 GHz is now 39, which lies in the output range, so its drift (+2.97%, against +2.75% for the same setting before) counts in drift_pct and in the fine margin. Setting 55 drifts -1.87% (-2.06% before). At fast setting 14 drifts -6.98% (-6.64% before).

At the crossings the bench ran with the crossings configuration on the same netlist. No former run of the present ring exists there to compare with.

| Figure | slow_cold | fast_hot_low |
|---|---|---|
| loop_setting | 54 | 22 |
| track_reset_ghz | 3.5609 | 3.5386 |
| track_step_min_pct, track_step_max_pct | 0.944, 1.046 | 0.858, 0.893 |
| track_span_low_pct, track_span_high_pct | -7.58, +7.35 | -6.70, +6.34 |
| win_lo_v, win_hi_v | 0.4446, 0.7385 | 0.4598, 0.7616 |
| win_ua | 6.8 | 18.3 |
| fmin_ghz, fmax_ghz | 1.281, 4.317 | 2.467, 6.217 |
| overlap_min_pct | 7.87 | 8.27 |
| kvco_loop_mhz_per_v | 957 | 721 |
| drift_pct | +2.32 (setting 40) | -4.86 (setting 23) |
| fine_margin_pct | -0.43 | -2.15 |
| ring_ma, buf_ma | 1.77, 0.837 | 2.25, 1.143 |
| track_cpu_s, cpu_s | 47, 1663 | 39, 1523 |

The window thresholds below came from the bench's window decks run by hand on commit 43ac4cd (schematic, estimated wire loads), with each corner's kit sections and supplies, and agree with the bench at typ, slow and fast. Most of the threshold error is the bias cell's own error in vlo and vhi. Against the bias cell's actual levels the comparators trip within 1.5 mV of the taps.

| Corner | vlo (V) | vhi (V) | win_lo_v | win_hi_v | win_ua |
|---|---|---|---|---|---|
| typ | 0.3510 | 0.8484 | 0.4515 | 0.7485 | 11.4 |
| slow | 0.3590 | 0.8665 | 0.4615 | 0.7645 | 10.5 |
| fast | 0.3456 | 0.8357 | 0.4445 | 0.7375 | 14.2 |
| slow_cold | 0.3462 | 0.8376 | 0.4446 | 0.7385 | 6.8 |
| fast_hot_low | 0.3582 | 0.8635 | 0.4598 | 0.7616 | 18.3 |
| ss_bcs | 0.3607 | 0.8701 | 0.4635 | 0.7675 | 15.9 |
| ff_wcs | 0.3444 | 0.8333 | 0.4425 | 0.7355 | 9.1 |

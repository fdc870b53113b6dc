# fine_margin

Each half of the fine range (vctrl 0.35 to 0.6 V and 0.6 to 0.85 V) must cover half the largest
adjacent coarse step, the drift of a fixed setting from -40 to 125 C and fref/4 (31.25 MHz), over
the settings whose 0.6 V frequency lies in 2.8 to 3.6 GHz, at every corner. Every figure below is
schematic with estimated wire loads.

## Where the margin goes

The present ring (fine current a quarter of the coarse current, 4u/0.5u pair with 9 kohm source
resistors) gave the terms below in the CI run of commit 8d5886d (`.ci/run`, vco bench). The ring
netlist and the bench are unchanged from that commit to 03eeba8. Every term is in percent of the
0.6 V frequency of the setting that sets the margin.

| Corner | Setting | Lower half | Upper half | Half coarse step | Drift | fref/4 | Needed | Margin |
|---|---|---|---|---|---|---|---|---|
| typ | 36 (3.589 GHz) | 6.19 | 5.78 | 3.83 | 5.33 | 0.87 | 10.03 | -4.25 |
| slow | 55 (3.493 GHz) | 4.59 | 3.71 | 3.63 | 2.76 | 0.89 | 7.29 | -3.58 |
| fast | 15 (3.525 GHz) | 7.66 | 7.65 | 1.81 | 7.10 | 0.89 | 9.80 | -2.15 |

The drift dominates at typical and fast. At slow the half coarse step and the drift are about equal,
and the fine range is only about 60% of typical, with its upper half shortest. Three things follow
from the table:

- At the present fine range the row needs a drift of 1.1% or less at typical and 4.9% or less at
  fast. At slow a drift of zero still leaves -0.8%, so slow needs a wider fine range whatever
  the drift does.
- At the present drift and coarse steps the halves must grow by 1.74 times at typical (Kvco about
  1.5 GHz/V at 3.56 GHz), 1.97 times at slow (about 1.14 GHz/V) and 1.28 times at fast (about
  1.38 GHz/V). The pump code covers 14.4 to 110 MHz/V of Kvco/N, which is 0.32 to 2.46 GHz/V at
  N = 22.4.
- Evening the bank steps would save at most about 0.6% at slow (step 7.27% between settings 47 and
  48 against about 6% for even steps), so it can help but can't close the row alone.

The drift depends on the frequency more than on the corner. It runs from -0.5% (typ, setting 22,
2.81 GHz) to -5.3% (setting 36, 3.59 GHz), from +2.0% to -2.8% at slow (settings 39 and 55) and from
-2.3% to -7.1% at fast (settings 0 and 15), so the setting nearest 3.6 GHz sets it at every corner.

## Why the upper half is short at slow

A DC sweep of vctrl at slow (setting 55, ring supply current as the measure of tail current) shows
the cause. The common source of the fine pair rises from 1.07 V to 1.29 V over 0.35 to 0.85 V,
which leaves the fine current source (xp_finep) 0.14 V from the 1.425 V supply at the top. The
source then loses current, so the slope of the tail current at 0.85 V is 0.57 of its slope at
0.6 V. At 0.35 V the dump side carries most of the current and the source has room. A wider fine
range must therefore come with a lower common source, which means a wider pair and smaller
source resistors.

## Attempts

Every attempt was run in a copy of commit 03eeba8 with the change. The bench's record had to grow
from 8 to 11 cycles of the bank's top in that copy (RECORD_CYCLES in the vco bench), because with
the wider fine range the slowest band of a bank (band 0 at 0.35 V) gave only 5 rising crossings in
the old record and the bench stopped (first run of attempt 1 at slow, bank 1).

| Attempt | Change | Measured | Why it missed |
|---|---|---|---|
| 1 | fine current from a quarter to two fifths of the coarse current (xp_finep 16u), pair 8u/0.5u, source resistors 2.6 kohm | -0.21% at slow (lower half +1.07%, upper half -0.21% at setting 52); drift -4.10%, coarse step 7.15%, overlap 12.68%, Kvco 1.15 to 1.30 GHz/V, ring 2.08 mA (signoff sim vco at slow) | the upper half grew 2.2 times but stayed 0.2% short, because the common source still reached the source's triode edge at 0.85 V and the drift of the setting nearest 3.6 GHz grew from -2.76% to -4.10% |
| 2 | as attempt 1 with 1.3 kohm source resistors | met at slow, +0.99% (lower +2.48%, upper +0.99%); met at typ, +7.73% (upper half 12.63% at setting 31); met at fast, +5.69% (lower half 14.36% at setting 12) (signoff sim vco at slow, typ and fast) | met at every corner, with range_low, range_high and band_overlap; Kvco rises 2.1 to 2.5 times |
| 3 | as attempt 2, with 2.5 kohm of the 30 kohm vref resistor in rhigh (rppd 28.5 kohm and rhigh 2u/3.7u), so that vref falls by 11 to 19 mV from -40 to 125 C where it rose by 2 to 14 mV | met at slow, +4.05% (drift -1.27%, setting 52); met at typ, +4.24% (drift -2.98%, setting 33); met at fast, +4.63% (drift -5.19%, setting 14) (signoff sim vco at slow, typ and fast) | met at every corner, and the drift of the settings near 3.6 GHz falls by about 2 points, but the settings near 2.8 GHz now drift upwards (+4.48% at slow, setting 35 at 2.785 GHz, just below the range) |

## Attempts 2 and 3 in detail

Attempt 2:

| Figure | slow | typ | fast |
|---|---|---|---|
| fmin_ghz | 1.415 | 1.797 | 2.496 |
| fmax_ghz | 4.442 | 6.041 | 8.390 |
| overlap_min_pct | 14.91 | 21.02 | 33.63 |
| drift_pct | -3.83 (setting 51) | -0.14 (setting 17) | -6.74 (setting 12) |
| coarse_step_pct | 7.19 | 7.67 | 2.09 |
| fine_margin_low_pct | 2.48 | 8.67 | 5.69 |
| fine_margin_high_pct | 0.99 | 7.73 | 8.38 |
| kvco_min to kvco_max (GHz/V) | 1.25 to 1.43 | 1.62 to 1.77 | 1.98 to 2.23 |
| kvco_loop_mhz_per_v | 1433 (setting 51) | 1898 (setting 32) | 2227 (setting 12) |
| ring_ma | 2.10 | 2.19 | 2.30 |

Attempt 3:

| Figure | slow | typ | fast |
|---|---|---|---|
| fmin_ghz | 1.405 | 1.790 | 2.494 |
| fmax_ghz | 4.413 | 5.990 | 8.310 |
| overlap_min_pct | 14.98 | 20.72 | 32.51 |
| drift_pct | -1.27 (setting 52) | -2.98 (setting 33) | -5.19 (setting 14) |
| coarse_step_pct | 7.22 | 7.70 | 2.08 |
| fine_margin_low_pct | 4.42 | 4.24 | 4.63 |
| fine_margin_high_pct | 4.05 | 6.38 | 11.78 |
| kvco_min to kvco_max (GHz/V) | 1.25 to 1.43 | 1.61 to 1.87 | 1.92 to 2.18 |
| kvco_loop_mhz_per_v | 1427 (setting 52) | 1867 (setting 32) | 2176 (setting 14) |
| ring_ma | 2.09 | 2.17 | 2.28 |

The drift of the watched settings that lie just outside the range was printed as well. In
attempt 2 these were +1.06% (slow, setting 34), -4.40% (slow, setting 52), -5.52% (typ, setting 32)
and -7.17% (fast, setting 13). In attempt 3 they were +4.48% (slow, setting 35), -1.84% (slow,
setting 54) and -5.63% (fast, setting 15). Taken as the drift of every usable setting, the worst of
them still leaves the row met: +2.35% at typ in attempt 2, +0.83% at slow and +4.19% at fast in
attempt 3.

In attempt 2 at typ the setting nearest 3.6 GHz (setting 32, 3.640 GHz at 0.6 V) lies above the
output range, so the bench's drift comes from setting 17 alone.

The wider fine range makes Kvco less even over vctrl. In DC sweeps of the ring supply current
(hand runs at setting 36 typ, 52 slow and 15 fast) the slope at 0.35 V falls to 0.11 of the slope at
0.6 V at fast (0.74 before), and the slope at 0.85 V to 0.42 of it at slow (0.57 before). The loop
gain at the ends of vctrl falls by as much, which bears on the pump_gain_vctrl record.

A wider fine range also raises the top of each setting. At fast the settings at the upper end of
the range reach 4.21 to 4.32 GHz at 0.85 V (settings 13 to 15 in attempt 2, 14 and 15 in attempt 3),
above the 4.2 GHz that the divider bench covers and that band search allows at Vhi.

Attempts 2 and 3 are not in the netlist, because a ring with 2.1 to 2.5 times the Kvco moves the loop,
model and jitter benches as well.

Attempt 2 was also run through the jitter and model benches at the slow corner, in a copy of
commit 8f4db35 with its netlist change (`signoff sim` jitter and model at slow, schematic). Both
rows' figures hold there. The loop, the spur bench, the other corners, the divider above 4.2 GHz
and the logic bench on the new tuning curves have not been run on it.

| Figure at slow | Present ring (CI, commit 18f9410) | Attempt 2 |
|---|---|---|
| Kvco at the chosen setting | 0.61 GHz/V (jitter bench), 0.60 GHz/V (model bench) | 1.51 GHz/V (jitter bench, setting 39), 1.44 GHz/V (model bench) |
| Pump code at N = 23 | 70 to 71 | 29 to 30 |
| Integrated jitter, DTC on (estimate) | 9.49 ps (ring 9.41, pump 0.82, filter 0.32 and 0.31 ps) | 9.58 ps (ring 9.44, pump 0.98, filter 0.78 and 0.76 ps) |
| Integrated jitter in fallback (estimate) | 10.36 ps | 10.48 ps |
| Bandwidth over N = 22.4 to 28.8 | 1.89 to 1.91 MHz | 1.98 to 2.03 MHz |
| Phase margin | 61.7 deg | 61.2 deg |
| Lock from preset codes | 4.22 us | 4.22 us |
| LMS error and time | 0.31% in 57.3 us | 0.13% in 57.3 us |

## Present ring

The ring now has its band current in proportion to the coarse current and bank bits 1 and 2 at
4.2u and 5.9u (attempt 4 of the band_overlap record), with the fine pair unchanged. The smaller carries
lower the coarse step in the margin's budget, and the margin is -2.23% at typ (coarse step 5.45%,
drift -4.53%), -2.02% at slow (5.32%, -2.07%) and -0.90% at fast (2.15%, -6.64%) (vco
bench, `signoff sim` at typ and slow on commit 401cdbe and at fast on commit 4d67d89, schematic).

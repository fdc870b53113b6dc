# Band search: pump code from the slope at the lock point

## Cause

The band search set the pump code from the chord slope between its Vlo and Vhi counts (0.35 and
0.85 V). The loop, however, runs on the ring's slope at the lock point. At the slow corner the
measured tuning curves bend strongly: Kvco falls from about 0.7 GHz/V at 0.35 V to 0.47 GHz/V at
0.85 V. Against the chord, Icp Kvco / N at the lock point then ran from 0.84 to 1.12 of design at
nominal unit current. With the unit current at ±5% the logic bench failed pump_low_units and
pump_high_units in six search cases at slow, against the ±10% of the design review (DR-21).

## Fix

The search counts a third slope window at Vmid after the setting check and fits the quadratic
through the three counts. The lock point at the programmed ratio is the count that equals the
window length. Its position within the half of the curve that holds it is estimated linearly,
and the slope of the quadratic is taken there. With u in half spans, b = (H - L) / 2 and
c = (H + L - 2M) / 2, the slope is b + 2cu. The serial divider does both divisions in turn
(the position term 2 |H + L - 2M| u, then the pump code). The product ahead of the first division
reuses the shift-and-add path of the setting check. A curve whose middle count does not lie
between its ends keeps the chord.

The counts of the second difference are noisy, so the slope window is 4096 reference cycles
instead of 1024. Each window is counted in two halves of 2048 cycles, so that the 12-bit divider
count never wraps within one, and the counts are held in 13 bits. Elaboration fails if the window,
the largest count ratio (1.5, from 4.2 GHz at N = 22.4) and the widths of the counts, the
dividend and the divisor do not fit together.

| Icp Kvco / N over design | Chord, 1024 cycles | Slope at the lock point, 4096 cycles |
|---|---|---|
| slow, counts rounded to the nearest | 0.80 to 1.21 | 0.989 to 1.017 |
| slow, each count the floor or the ceiling of its exact value | 0.79 to 1.22 | 0.975 to 1.027 |
| typ, floor or ceiling | 0.93 to 1.09 | 0.982 to 1.019 |
| fast, floor or ceiling | 0.96 to 1.07 | 0.981 to 1.021 |
| the plan's steepest curve (2.4 GHz/V, up to 107 MHz/V of Kvco / N) | 0.97 to 1.03 | 0.970 to 1.031 |

The figures cover every measured setting and every N from 22.4 to 28.8 in steps of 0.05 whose
lock point lies within 0.35 to 0.85 V. They come from the integer rule of the search applied to
the vco bench's tuning curves of the three corners (schematic) and to the plan's steepest curve,
with every combination of floor and ceiling for the three counts. With the unit current at ±5%
the worst case is 0.92 to 1.08 of design. A 2048-cycle window would reach 1.11 at slow.

The logic bench passes all 416 checks, including a search case on the plan's steepest curve. Each
search now takes about 10,300 reference cycles (82 µs) longer, 13,000 to 21,400 cycles in the
bench's cases.

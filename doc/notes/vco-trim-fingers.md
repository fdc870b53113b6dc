# Trim finger width and the reset code

The first trim took one 4u finger out of the 1:1 copy of the coarse current (36u left) and built t3 from eight 0.5u/0.5u fingers, with t0 to t2 from one, two and four of the same fingers. Code 8 then ran faster than the former ring at the loop setting, by 1.1% at typ (3.594 against 3.554 GHz, setting 34), 0.7% at slow and 2.2% at fast, and the steps reached 1.66% at fast. A check with t3 as a single 4u/0.5u finger gave the former frequency within 0.03% at typ and fast, so the whole error was the narrow fingers, which carry 6 to 17% more current for their width than the 4u fingers of the mirror, most at fast.

A single wide finger for t3 would make code 8 exact but not the carry from code 7, whose seven narrow fingers then come to 0.88 to 1.01 of it, depending on the corner. The units were instead kept at 0.5u and made 0.66u long, which brings the step down to about 1% at typ, and the fixed copy was widened to 36.2u to put code 8 back near the former frequency. These figures are from hand runs of the vco bench's trim deck on the schematic at the loop setting of each corner (setting 34 at typ, 55 at slow, 14 at fast) and 0.6 V.

| Trim units | Fixed copy | Code 8 against the former ring, typ / slow / fast | Steps, typ / slow / fast |
|---|---|---|---|
| 0.5u/0.5u | 36u | +1.1 / +0.7 / +2.2% | 1.04-1.34 / 0.81-1.11 / 1.25-1.66% |
| 0.5u/0.6u | 36.4u | +0.8 / +0.4 / +1.9% | 0.94-1.16 / 0.72-0.96 / 1.14-1.48% |
| 0.5u/0.66u | 36.45u | +0.4 / 0.0 / +1.4% | 0.89-1.09 / 0.68-0.89 / 1.09-1.39% |

The step in percent falls from code 0 to code 15 by a factor of about 1.3 at every corner, since the units are equal and the current grows with the code. It is also about 1.5 times larger at fast than at slow at the loop setting, because the frequency rises faster than the tail current there. A linear trim therefore cannot hold 0.7 to 1.3% at both corners, and the unit length was chosen so that the two ends miss by a similar ratio.

# Unmeasured settings at -40 and 125 C

The vco bench measures the ring at -40 and 125 C only at the settings that the band search can
pick at the corner (13 to 41 at typ, 31 to 61 at slow for -40 C), since the tables at the other
temperatures are its largest cost. On these tables the logic bench failed its measured-settings
check (22,140 model steps at a setting with no measured curve) in the temperature cases, because
the search visits lower settings on its way to the target (`signoff sim` logic on the curves of
commit 401cdbe).

`benches/logic/curves.py` now fills every setting that the corner's own table holds and an end
table lacks with the own curve scaled by the ratio of the two tables at 0.6 V of the nearest setting
that both hold. The generated include marks each filled setting as `curve_scaled`, with the setting it was scaled
from. The bench still fails on a setting that no table holds, and a second check
(`locked_on_measured`) fails when the lock pin is high at a setting whose curve at the die's
temperature is scaled, so the scaled curves can only steer the search (532 checks, 0 failures,
`signoff sim` logic on commit 9edc01a).

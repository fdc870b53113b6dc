# Loop bench: the settling run's first reference period

The settling run of the CI run at commit 0810133 did not show a response to a 100 ps phase step.
The phase error rose from 169 ps to 518 ps over the first six cycles at typical and took about 60
cycles to come back, and the mean still moved by -71 to -99 ps between the last two windows. The
model's step response therefore missed the record by 188 to 213% of the step.

## Cause

The behavioural divider holds div_clk high for the first 7 ns, so that the logic sees a falling
edge before the first counted rising edge. The DTC fires on that held edge, and div_dtc rose at
1.2 ns, while the first reference edge came at 12 ns. The PFD's dn output stayed high for the
10.5 ns between the two, and the pump sank about 35 uA for that time, which pulled vctrl from its
preset of 602 mV to 535 mV before the first counted cycle (typical corner). The loop then worked
off a frequency error of about 60 MHz rather than a phase step.

## Fix

The settling run first simulates the hold alone (7 ns) and finds the divided edge of the hold. The
reference source gets one extra edge that meets that divided edge at the PFD with zero phase
error, and the pair is left out of the record. With this, vctrl stays within 0.5 mV of its preset
until the first counted cycle, and the first counted error is 105 ps at typical and 99 ps at slow.

| Figure (settling run, schematic) | typ before | typ after | slow before | slow after |
|---|---|---|---|---|
| first counted error | 169 ps | 105 ps | 147 ps | 99 ps |
| lock_error_ps | 12.57 | 8.82 | 24.87 | 14.42 |
| settle_drift_ps | -73.7 | +10.4 | -71.1 | +11.1 |
| settled_mean_ps | -48.96 | -19.30 | -49.94 | -24.89 |
| lock_point_ps | -8.50 | -12.97 | -14.56 | -17.96 |

The "before" figures come from the CI run at commit 0810133, the "after" figures from hand runs of
the bench's settling run with the same corner headers and the same oscillator, DTC and reference
delay figures.

## Reference level of the comparison

The response of the loop's filter zero has a tail of about 7% of the step over the last 32 of the
96 cycles, in the model as in the transistor run. The mean of the last cycles is therefore not the
lock level, and the comparison with the model now takes both records from the lock point, the
phase error at which the pump's charge per cycle crosses zero (lock_point_ps). The model's step is
the first counted error less that lock point.

## The model's pump curve

With the clean start the model still missed at slow (24.1%, typ 13.4%). The settling run fell
more slowly than the model over the first 15 cycles, and the pump's charge per cycle in the
settling run grew with a late divided edge at 52 fC/ns above 20 ps (35 fC/ns at typical), against
the 91 fC/ns (65 fC/ns) of the model. The model's charge curve came from the pump bench's deck at
-40, -8, 0, 8 and 40 ps and was extended past 40 ps with the slope between 8 and 40 ps. The same
deck at 120 ps shows that the pump's charge grows more slowly past 40 ps, by 40 fC/ns at typical
and 60 fC/ns at slow. A tighter charge tolerance in the settling deck (chgtol 1e-17, reltol 1e-4,
three cycles at typical) left the first cycle's charge at 5.68 fC against 5.70 fC, so the
difference was not numerical.

The loop bench now measures the model's charge curve at -120 and 120 ps as well, which costs
about 150 to 190 s more CPU a corner.

| model_agreement (hand runs, schematic) | typ | slow | fast |
|---|---|---|---|
| CI at commit 0810133 | 203% | 213% | 188% |
| clean start, curve to 40 ps | 13.4% | 24.1% | not run |
| clean start, curve to 120 ps | 9.99% | 15.56% | not run |

# Model: gain judged against the programmed ratio's residue

## Cause

The model bench read the DTC gain from the slope of the codes against the record's r column. That
column is the wrapper's count of the divided cycles against the programmed ratio, which is what
the behavioural divider needs. The foreground trim runs at the calibration ratio x_cal = M/2+1,
so at any other x the column drifts by (x_cal - x)/M oscillator cycles a reference cycle and the
fit finds no slope. A run at slow with Nint 28 and x = 838861 printed an LMS error of 99.96%,
while the codes against the detrended residue showed the trim within 0.3% of the right gain after
68 us.

## Fix

The wrapper counts the same cycles a second time against the ratio that the modulator stepped
for each of them, taken from the logic beside p (port `used`, 12 fraction bits). That count is
the residue of the code path up to a constant. The bench fits the codes against it and scales the
slope by the ratio in use, which is the programmed ratio plus the drift of r against `used`. A
window in which the ratio changes is left out.

The same case at slow (commit daf23c4, `--at nint=28 --at frac=838861`) now reads a gain error of
1.24% at the end and within 3% after 18.4 us.

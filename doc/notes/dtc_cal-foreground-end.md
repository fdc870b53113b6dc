# dtc_cal: foreground trim from the reset gain

## Cause

The model's LMS rows preset G at 1.10 of each corner's own gain, and the foreground trim lasted a
fixed 6144 reference cycles whether or not it had converged. From the reset gain (8000 steps a
reference period, plus the foreground's 9.4%) the trim starts 36% high at slow and 18% low at
fast. At the background step the sign-LMS moves G/N by about 2.3e-5 of itself an update, so the
slow corner needed about 110 us to come within 3%, and a foreground that had not converged handed
its gain to the background trim without a flag.

## Fix

The foreground trim now starts with a step eight times the background step (gear 3). Each window
of 256 updates counts the updates on a regressor |r - rbar| above 1/8 cycle that raise G/N
against those that lower it. Far from the answer nearly all of them agree. A window whose count
lies within 32 of zero halves the step, and such a window at the background step ends the
foreground, though never before the first 4096 updates, in which the sampler must toggle. A
foreground that has not ended 16384 cycles after its start fails, which sets fallback and the
calibration-failure status bit like the other two failures.

dtc_cal holds the calibration ratio until the foreground has ended: a request for another ratio
waits, and the sequencer leaves its foreground state once the programmed ratio is loaded. The
sequencer holds the calibration ratio for its first 16 cycles, so that the div_clk side sees the
foreground mode before the request. Where the programmed ratio is the calibration ratio nothing
waits, the sequencer goes on to load and run, and the foreground trim finishes at that ratio.

The background update is unchanged: the larger steps exist only while the foreground runs.

## Result

The model bench of commit daf23c4 (`signoff sim signoff/gaitsynth.toml model --corner C --at nint=23
--at frac=524289`) starts each corner from the reset gain:

| corner | gain at closure | time to 3% | error at the end |
|---|---|---|---|
| typ | -3.4% | 12.3 us | 0.007% |
| slow | +24.2% | 22.5 us | 0.052% |
| fast | -25.3% | 18.4 us | 0.107% |

In the logic bench every healthy trim, from the preset or from the reset gain, ends its foreground
after 4351 cycles, where the sampler check ends.

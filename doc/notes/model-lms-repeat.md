# Model: one design, two LMS errors at slow

CI's run of commit 18f9410 gave an LMS error of 0.31% at slow, and a later run of commit 49cffd8
was reported at 0.263%. The two commits hold the same model, logic and model bench. 49cffd8 only
changed the loop bench's ref_buf deck, which the model bench does not use, the replay check and
the pending list.

## Runs

| commit | run | lms_error at slow | lms_time at slow |
|---|---|---|---|
| 18f9410 | CI, `.ci/run` (figures in the README) | 0.31% | 57.3 us |
| 49cffd8 | here, `signoff sim signoff/gaitsynth.toml model --corner slow` | 0.307% | 57.336 us |
| 49cffd8 | here, the same with `--at nint=23 --at frac=524289` | stops, `int('23.0')` | |
| 5e24ddd | CI, `.ci/run` (figures in the README) | 0.054% | 57.3 us |
| c285e4c | here, `--at nint=23,frac=524289` | 0.0539% | 57.336 us |

c285e4c differs from 5e24ddd only in how the ring's trim bits are written, which gives the same
decks. Two runs here of commit daf23c4 at slow (`--at nint=23 --at frac=524289`) wrote trim
records that are identical byte for byte, with 0.0518% and 22.52 us in both. The bandwidth, phase margin and lock time of the 49cffd8 run also match the README's
figures for 18f9410 to the digits printed.

## Cause

The model runs repeat. A clean checkout of 49cffd8 gives CI's figure here, so the 0.263% run had
other inputs, and it was not reproduced. At that commit model/fit.py read SIGNOFF_NINT with a
default of 23, while the oscillator fit took its target frequency from the loop bench's module,
which read SIGNOFF_NINT on import with a default of 28. A run made without the row's values in its
environment fitted the oscillator's setting, preset and Kvco at Nint 28 and ran the loop at Nint
23. The `--at nint=23` form passes 23.0, which both readers refused.

## Fix

Commit f481c37 already reads Nint and x of the row in one place for every bench (`ratio_setting`
in benches/spice.py), with no default, whole numbers written as 23.0 accepted and a missing value
an error. Nothing more was changed. The figure is the worse of the last two 256-cycle windows, so
any change to the design or the benches can move it within the trim's own dither, as from 0.31%
at 18f9410 to 0.054% at 5e24ddd.

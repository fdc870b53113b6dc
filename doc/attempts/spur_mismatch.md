# spur_mismatch

Row: spur_mismatch.worst_dbc at most -35 dBc at the slow corner, Nint = 23, ten mismatch samples,
largest of x = 1, M/4+1 and M/2+1. With the extracted DTC four samples miss, the worst (sample 6)
at -29.76 dBc (see the note on the spur figure over the DTC's mismatch samples, which also gives
what sets the spur). Every attempt is a replay (model) of the samples' saved DTCs with
`model/mismatch_study.py` on commit 7f64379. rtl/, circuits/ and layout/ are unchanged.

None of the three attempts was judged on all ten samples: the runs over every sample and ratio
were stopped unfinished, so each attempt below holds only sample 6 at x = 1, the worst figure of
the row. An attempt counts as recorded here, not as met or failed on the row.

## Attempt 1: the modulator's LSB dither

CONTROL.dither (rtl/mash11.sv) adds a 1-bit LFSR dither to the modulator input's LSB, replayed
with `--case dither`. Sample 6 at x = 1 reads -28.95 dBc against -29.76 dBc without it, with a
phase error of 30.04 mrad rms and a residue of 0.53 ps rms (no change). The dither moves x by half
an LSB on average and leaves the residue's slow drift through the codes as it is, so the steps
between neighbouring codes still reach the phase. It costs nothing in noise or area and does not
meet the limit.

## Attempt 2: a wider code dither

The code path's dither u (rtl/dtc_code.sv, one LFSR bit worth half a step) widened in the replay
to several fresh bits of the same 17-bit LFSR each launch over a span of 2^s steps (replay options
`code_dither_bits` and `code_dither_span`, checked bit for bit against a reference in the replay's
tests). Sample 6 at x = 1:

| u | Worst spur (dBc) | Phase error rms (mrad) | Residue rms (ps) |
|---|---|---|---|
| the logic's, 1 bit over 1 step | -34.03 | 28.15 | 0.64 |
| 2 bits over 1 step | -33.19 | 28.45 | 0.65 |
| 3 bits over 2 steps | -34.30 | 28.95 | 0.92 |
| 4 bits over 2 steps | -33.64 | 29.02 | 0.93 |
| 4 bits over 4 steps | -37.88 | 29.38 | 1.66 |
| 5 bits over 4 steps | -37.58 | 29.97 | 1.66 |
| 8 bits over 4 steps | -37.38 | 29.62 | 1.66 |
| 5 bits over 8 steps | -37.87 | 32.62 | 3.19 |
| 6 bits over 16 steps | -33.35 | 40.55 | 6.29 |
| 6 bits over 32 steps | -29.49 | 64.13 | 12.51 |

Four steps meet the limit on sample 6 with 2.9 dB to spare. Its cost is the added white error at
the PFD, 1.66 ps rms against 0.53 ps, which the loop passes to the output inside its bandwidth; the
jitter bench was not rerun with it. The other nine samples and the two other ratios were not
replayed, so the attempt is not shown to meet the row.

## Attempt 3: a larger capacitor unit

Planned as an estimate: each sample's deviation from the nominal DTC (the spur bench's slow-corner
DTC, commit 46ab831) divided by the square root of the unit area ratio (`--case area:RATIO`).
It was not run. If the spur scaled with the deviation alone, sample 6 would need about 3.3 times
the unit area (2.9 um units in place of 1.6 um) to reach -35 dBc, but that figure is not a replay.

# Spur figure over the DTC's mismatch samples

The spur bench run with `--mismatch` is one mismatch sample of the DTC at the slow corner. It
checks that the run is a sample (SIGNOFF_SEED set and the kit's mismatch sections in the header,
as the DTC bench does) and fails otherwise. It measures the DTC's 42 edges with the sample's
mismatch, builds every code from the coarse settings and the fine bits, and replays the loop at
x = 1, M/4+1 and M/2+1 from that DTC. The loop runs at its design gain with a linear pump, no
pump mismatch and the sampler's zero on zero phase error, so the figure holds the DTC's mismatch
alone and the sample costs no ring, pump or sampler decks. worst_dbc is the largest of the three
ratios, and signoff runs ten samples with fixed seeds.

| Sample | x = 1 (dBc) | x = M/4+1 (dBc) | x = M/2+1 (dBc) | worst_dbc | dtc_inl_ps | cpu_s |
|---|---|---|---|---|---|---|
| 1 | -37.94 | -40.73 | -36.31 | -36.31 | 1.91 | 467 |
| 2 | -36.15 | -44.29 | -39.24 | -36.15 | 1.33 | 468 |
| 3 | -40.75 | -41.53 | -40.22 | -40.22 | 1.99 | 442 |
| 4 | -40.48 | -40.54 | -41.24 | -40.48 | 2.04 | 405 |
| 5 | -37.86 | -36.82 | -40.01 | -36.82 | 1.75 | 408 |
| 6 | -40.53 | -41.44 | -41.13 | -40.53 | 1.44 | 384 |
| 7 | -39.14 | -40.00 | -35.58 | -35.58 | 1.80 | 455 |
| 8 | -40.39 | -42.84 | -39.63 | -39.63 | 1.07 | 371 |
| 9 | -35.34 | -39.38 | -34.29 | -34.29 | 2.85 | 368 |
| 10 | -36.56 | -42.21 | -40.77 | -36.56 | 1.31 | 317 |

Sample 9, whose DTC has 2.85 ps of INL, misses the limit of -35 dBc by 0.7 dB at x = M/2+1, and
sample 7 meets it by 0.4 dB. The ten samples took 4,085 s of CPU here, 317 to 468 s each, on a
machine shared with other runs, where the nominal spur bench took 403 s against the 216 s of the
clean CI run.

Every figure is from the replay (model) with the DTC's schematic. The configuration of the runs
includes signoff/gaitsynth.toml and adds the bench `spur_mismatch` (command
`nice -n 10 python3 benches/spurs.py --mismatch`, the spur bench's cells) and a row on
`spur_mismatch.worst_dbc` at most -35 dBc with `samples = 10`, `corners = ["slow"]` and
`at = {nint = 23}`. It ran with `signoff sim CONFIG spur_mismatch --corner slow -j 1` on commit
e8e214a for samples 1 and 2 and on commit e6337d4, which also prints each spur's frequency and
kind, for the others.

The nominal DTC in the same design loop reads -41.13 dBc at x = 1, and sample 2's DTC in the
loop of the corner's measured pump and sampler reads -38.06 dBc (hand runs of `replay.spur_run` on
the DTC and blocks of these runs), so the samples' higher figures come from the DTC's mismatch and
not from the design loop. Both hand runs read their spur at 122.07 kHz in the spectrogram, as
did 20 of the 24 ratio runs of samples 3 to 10 (the other four at 183.1 kHz, the third bin), while the long FFT's largest line at x = 1 read -49.7 and -48.7 dBc.

## Extracted DTC

The main configuration now simulates the DTC's extracted layout. The ten samples were rerun with
`signoff sim signoff/gaitsynth.toml spur_mismatch --corner slow --samples 10 -j 6` on commit
46ab831, which adds nothing to the figures but writes each sample's built DTC (every code's delay)
to `dtc.json` in its run folder. The other blocks of the row's cell list are schematics, but the bench
simulates the DTC alone, so every figure below is the replay (model) with the extracted DTC.

| Sample | x = 1 (dBc) | x = M/4+1 (dBc) | x = M/2+1 (dBc) | worst_dbc | dtc_inl_ps | dtc_fine_error_ps | dtc_build_error_ps | cpu_s |
|---|---|---|---|---|---|---|---|---|
| 1 | -33.24 | -37.55 | -37.59 | -33.24 | 2.90 | 0.95 | 0.23 | 478 |
| 2 | -35.16 | -37.12 | -33.07 | -33.07 | 2.92 | 1.18 | 0.53 | 464 |
| 3 | -35.48 | -38.67 | -35.42 | -35.42 | 2.66 | 1.14 | 0.30 | 492 |
| 4 | -37.14 | -41.72 | -38.38 | -37.14 | 6.02 | 0.96 | 4.34 | 438 |
| 5 | -36.86 | -39.91 | -36.89 | -36.86 | 2.58 | 0.95 | 0.73 | 476 |
| 6 | -29.76 | -34.25 | -33.69 | -29.76 | 3.23 | 1.36 | 0.96 | 468 |
| 7 | -36.75 | -37.75 | -35.53 | -35.53 | 2.59 | 1.01 | 0.41 | 463 |
| 8 | -38.40 | -42.78 | -35.88 | -35.88 | 4.04 | 0.81 | 0.21 | 444 |
| 9 | -36.08 | -43.02 | -38.34 | -36.08 | 2.76 | 0.93 | 0.77 | 448 |
| 10 | -35.67 | -40.87 | -33.55 | -33.55 | 2.77 | 1.18 | 0.17 | 416 |

Four samples miss the limit of -35 dBc (6, 2, 1 and 10), sample 6 by 5.2 dB. Every one of the 30
figures is a wandering spur read in the spectrogram's first bins (122.07 kHz, twice 183.1 kHz).
The nominal DTC, measured by the spur bench at the slow corner with x = 1 (`signoff sim
signoff/gaitsynth.toml spurs --corner slow --at nint=23 --at frac=1`, same commit), has 2.09 ps
of INL and reads -40.21 dBc in the loop of the corner's measured blocks, 723.9 s of CPU.
Sample 4's build error of 4.34 ps comes from its lowest coarse setting, whose step to code 32 is
47.4 ps against about 42 ps elsewhere, and was left alone because sample 4 meets the limit.

## What sets the spur

The model study (`model/mismatch_study.py`, which replays each sample from its `dtc.json`) gives
exactly the bench's figure for sample 6 at x = 1 (-29.76 dBc). Each of the runs below is sample 6 at
x = 1 alone, 2^21 cycles.

| Replay of sample 6, x = 1 | Worst spur (dBc) | Largest line of the long FFT (dBc) | Phase error rms (mrad) | Residue rms (ps) |
|---|---|---|---|---|
| as the bench runs it | -29.76 | -40.38 | 28.97 | 0.53 |
| trim stopped after the foreground trim | -31.52 | -43.48 | 15.28 | 0.51 |
| modulator LSB dither | -28.95 | -40.16 | 30.04 | 0.53 |
| the logic's code dither (1 bit, half a step) | -34.03 | -41.03 | 28.15 | 0.64 |
| code dither of 4 bits over 4 steps | -37.88 | -40.77 | 29.38 | 1.66 |

The DTC's coarse bank is binary (c5 to c9 as 1 to 16 units), and a least-squares fit of the 32
coarse settings to five bit weights leaves at most 0.5 to 0.9 ps in every sample but 4. The
weight errors are up to 1.2 ps (sample 6: c7 +1.02 ps, c8 +1.16 ps against 2^k units), the fine
bit c4 is 0.7 ps short in every sample, and c0 is about 20% long. At x = 1 the code moves by one
step every 4,000 cycles or so, so each code's own error against the straight line enters the phase
as a step. The spectrogram's 16 us windows read these steps, and the sign-LMS trim's steps of G/N
on top of them, in their first bins: the long FFT's largest line is 10 dB lower. A dither of the
code over a few steps averages the errors of neighbouring codes and takes 8 dB off, while a wider
span adds its own white error (6.3 ps rms at 16 steps gave -33.35 dBc), and the modulator's LSB
dither, which leaves the residue's slow drift as it is, does nothing. The split into coarse and
fine errors against the nominal DTC was started and not finished.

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

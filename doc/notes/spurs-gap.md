# Spur figure: the gap between the model's blocks and the spur bench

## Cause

A replay of 2^21 cycles with the model bench's fitted blocks and the DTC gain held read about
-49.5 dBc at x = M/4+1, where the spur bench read -43.4 dBc at the same ratio and corner. The two
runs differed in four ways: the bench trimmed the gain in background with the replay's
floating-point sign-LMS, it took a 33-code DTC table where the model takes 17 codes, it ran a
parametric pump at the design gain where the model takes the measured charge curve, and it took the
adopted filter and its own oscillator gain where the model fits both.

The runs below change one of these at a time, at the slow corner, Nint = 23, x = M/4+1, each over
a 2^21-cycle record after the trim and 8192 settling cycles, every spur read by `model/spurs.py`.

| Run | Largest spur (dBc) | Phase error (ps rms) |
|---|---|---|
| spur bench as it stood: 33 codes, parametric pump, floating-point trim | -43.40 | 0.385 |
| the same, gain held at Tref over the table's step | -50.48 | 0.417 |
| the same as the bench, with 17 codes | -43.36 | 0.380 |
| the same as the bench, with the five-point pump curve | -43.41 | 0.384 |
| 17 codes and the five-point pump curve, gain held | -50.34 | 0.439 |
| model's blocks, gain held | -49.16 | 0.389 |
| model's blocks, floating-point trim | -43.50 | 0.361 |
| model's blocks with the bench's 33 codes, gain held | -50.46 | 0.416 |
| model's blocks with the parametric pump, gain held | -49.18 | 0.390 |
| model's blocks with the adopted filter and the bench's oscillator gain, gain held | -49.17 | 0.390 |

The background trim makes the gap. Holding the gain lowers the bench's figure by 7.1 dB, and
trimming it raises the model's by 5.7 dB. The DTC table, the pump curve, the filter and the
oscillator gain each move the figure by 1.3 dB at most, and the table is the only one that moves
it by more than 0.1 dB.

Every one of these spurs reads at 122.07 kHz, the lowest bin that the spectrogram reads (the second
bin of a 2^11-cycle window). The flat-top window's main lobe spans five bins, so a wander of the
output phase slower than that bin also reads in it. The trim moves G on every cycle, and the
figure rises with it, but these runs do not separate a tone from such a wander.

## The spur figure with the blocks of the corner

The spur bench now takes the logic's own trim, every DTC code from its coarse settings and fine
bits, the pump's measured curve, and the sampler's offset and trim step. The same study, from the
same blocks, adds these one at a time.

| Run | Largest spur (dBc) | Phase error (ps rms) |
|---|---|---|
| 33 codes, parametric pump, trim of the logic | -42.83 | 0.394 |
| every code from the coarse settings and the fine bits | -42.12 | 0.405 |
| and the measured pump curve | -41.28 | 0.272 |
| and the sampler's offset and trim step | -41.27 | 0.281 |

The logic's update (STEP_SHIFT 5) moves G/N by (r - rbar)/32 steps a VCO period, about three times
the floating-point step of 0.25 steps a reference period, and it raises the figure by 0.6 dB. The
fine bits' error, which repeats every 32 codes, adds 0.7 dB, and the measured pump 0.8 dB. The last
row equals the spur bench's own figure at this ratio.

## Runs

Blocks of the spur bench: `signoff sim signoff/gaitsynth.toml spurs --corner slow --at frac=262145`,
commit e8e214a, schematic, its `blocks.json`. Blocks of the model:
`python3 model/replay_check.py --blocks-only` (the model bench's fits at slow, x = M/4+1),
schematic. The study: `python3 model/replay_check.py --gap BENCH_BLOCKS --model-blocks MODEL_BLOCKS
--old-replay c285e4c --frac 262145`, where c285e4c holds the replay with the floating-point trim.
The model's fits of this run give the 17-code table an LSB of 1.2431 ps and the pump a lock point of
+2.3 ps, where the earlier replay's -49.5 dBc came from an earlier fit.

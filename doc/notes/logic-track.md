# Trim tracking in the logic bench

A coarse setting of the ring drifts by -4.5% (typ) to -6.6% (fast) from -40 to 125 °C, more than its
fine range can hold, so the logic bench's temperature sweeps lost lock and the logic ran a new band
search. The logic now steps the ring's 4-bit frequency trim with the loop closed whenever the vctrl
window comparator reports vctrl outside 0.45 to 0.75 V for 256 reference cycles, with a hold-off of
1024 cycles after each step. The register map gives the rule.

## Model

The bench's oscillator multiplies the tuning curve of the setting in use, Kvco included, by
1 + step (track - 8). The step of each corner comes from the vco bench's track.csv, read by the
curves generator beside the tuning tables, and the generator fails where a corner has none. The
steps are 0.957% at typ, 0.749% at slow and 1.189% at fast (vco bench on the ring netlist of commit
468681e). The first runs below, made before those tables existed, assumed 1.0% a code. The window comparators
are ideal thresholds at 0.45 and 0.75 V on the filter's integrating node, so the pump's ripple on
vctrl is not seen by them. Every case runs with tracking on, as after reset.

## Results

On the measured steps the logic bench gives the same totals: temperature_losses = 0,
rail_lock_us = 0, track_steps = 10, codes 5 to 12, 622 checks and 0 failures (`.ci/run`, commit
5e24ddd, 382 s of CPU). The per-sweep figures below come from the earlier run with the assumed step,
`signoff sim signoff/gaitsynth.toml logic` at typ on commit 2662693 (RTL in Icarus, loop model on the
schematic tuning tables of the ring before its trim). Each sweep runs at
N = 28.5 + 1/M from a search at one end of the range to the other end and back, 62,500 reference
cycles each way, with the ring held at its 0.35 and 0.85 V frequencies beyond them.

| Case | Losses | vctrl with the pin high | Steps | Codes | Largest phase error |
|---|---|---|---|---|---|
| search at -40 °C, typ | 0 | 0.541 to 0.752 V | 1 | 8 to 9 | 858 ps |
| search at 125 °C, typ | 0 | 0.449 to 0.678 V | 2 | 6 to 8 | 514 ps |
| search at -40 °C, slow | 0 | 0.576 to 0.686 V | 0 | 8 | 4 ps |
| search at 125 °C, slow | 0 | 0.535 to 0.624 V | 0 | 8 | 3 ps |
| search at -40 °C, fast | 0 | 0.465 to 0.752 V | 4 | 8 to 12 | 819 ps |
| search at 125 °C, fast | 0 | 0.449 to 0.752 V | 3 | 5 to 8 | 489 ps |

No sweep lost lock and vctrl never left 0.35 to 0.85 V with the pin high (temperature_losses = 0,
rail_lock_us = 0, track_steps = 10, track_code_min = 5, track_code_max = 12). The gain error stayed
within its 3% check in every sweep. The phase error of a 1% step, up to 0.86 ns, is about a tenth
of the reference period. The lock detector counts cycles, so it does not see it.

Two cases check the rule itself. With the comparator outputs set by the bench at typ, the first step
came 260 reference cycles after win_hi rose (two synchronizer cycles and the count of 256) and the
second 1280 cycles after the first. Windows of 250 cycles, both inputs high, and a cleared
track_enable moved nothing. The code stopped at 0 and at 15 with the window held, and lock held
over the 27 steps. With the trim step cut to 0.1% a code at fast, the sweep from -40 °C ran the
code to 15, lost lock twice and regained it after one band search, which set the code back to 8.
Every band search of the run was checked to start from code 8.

The full run took 368 s of CPU, against 314 s for the bench of commit 4bba6c3 without tracking
(`python3 benches/logic.py` by hand on the same machine, 532 checks, temperature_losses = 2,
rail_lock_us = 15). Most of the increase is the two new cases.

## Step range

The ring's step may lie anywhere from 0.7 to 1.3% a code. The temperature cases were run by hand
with the assumed step scaled to each end (`vvp` of the logic bench with `+cases=temperature` and
`+track_scale=0.7` or `1.3`, commit 507b4c2, the same model and curves).

| Step | Losses | rail_lock_us | Steps | Codes | Largest phase error |
|---|---|---|---|---|---|
| 0.7% | 0 | 0 | 14 | 4 to 13 | 614 ps |
| 1.0% | 0 | 0 | 10 | 5 to 12 | 858 ps |
| 1.3% | 0 | 0 | 10 | 5 to 11 | 1114 ps |

The fast sweep from -40 °C needs the most codes, 5 of the 7 above code 8 at 0.7%. The phase error
of a step grows with the step, and at 1.3% it is still below a seventh of the reference period. The
measured steps (0.75 to 1.19%) lie inside this range.

# gaitsynth

gaitsynth is a fractional-N core clock synthesizer IP on IHP SG13G2. It multiplies a 125 MHz
reference to 2.8 to 3.6 GHz. A 20-bit MASH 1-1 modulator sets the divide ratio every reference
cycle, and a digital-to-time converter (DTC) after the divider delays each divider edge by the
modulator's accumulated quantization error, so the phase detector sees a nearly constant phase.
A sign-LMS loop trims the DTC gain against a bang-bang sampler, and when the trim fails the
DTC is bypassed and the loop runs uncancelled (fallback).

```
 ref_in -> ref_buf --------------------------+--------------> pfd -> cpump -> loop_filter -> vctrl
                                              |                ^                              |
                                              +-> bb_sampler <-+                              v
                                                     | early   | div_dtc          bias -> ring_vco (1.5 V)
                                                     v         |                              |
 logic: mash11, dtc_cal      code, bypass -> dtc <- div_out <- div23 x4 <- vco_buf -> out_buf -> clk_out
                             p[3:0] ----------------------------^
```

The ring oscillator runs at 1.5 V and every other block at 1.2 V. Every analog block is a
hand-written SPICE subcircuit under `circuits/`, one block a file, with the reason for each size
beside the device. The DTC is also drawn: `layout/dtc.py`, a klayout.db script run by `make
layout`, places the kit's PCells and standard cells and writes `build/gds/dtc.gds`, which
`signoff/gaitsynth_dtc.toml` checks by DRC and LVS and whose extraction every bench of the DTC
simulates (`doc/notes/dtc-layout.md`, `doc/plots/dtc_layout.png`). `circuits/phase_path.spice` and `circuits/pll_top.spice` only wire blocks and
are included by the benches.

The divider is still the chain of four MOS CML 2/3 cells, which gives no div_clk at the slow
corner. In hand runs a chain of CMOS TSPC 2/3 cells behind a clock stage with tails from the bias
cell counts every modulus at slow, typ, fast, slow_cold and ss_bcs. It is the form to replace the
CML chain once its div_clk leaves the falling-edge launch enough time (attempts 14 to 16 in
`doc/attempts/divider_moduli.md`). A ring at twice the stage current with a filtered mirror gate
line met the jitter row at 8.13 ps, but is not in the netlist, because the loop bench's
whole-synthesizer run at fast became too slow for CI on it (attempt 4 in
`doc/attempts/jitter_dtc.md`).

The logic (`rtl/gaitsynth_logic.sv`, one module a file under `rtl/`) holds the APB registers
(`doc/registers.md`), the start-up sequencer, the band search over the 64 coarse settings with the
pump code rule, the lock detector, the MASH 1-1 and the DTC code path with its sign-LMS gain trim,
sampler trim and fallback. A FREQUENCY write outside the reach of the kept setting, and a loss of
lock that outlasts a bounded wait, rerun the band search with the trim held, and the lock pin
falls and rises with the state. `benches/logic.py` runs its self-checking testbench on a
reference-rate model of the loop and its reset test in Icarus Verilog. The model's oscillator takes
the vco bench's tuning tables at the corner's own temperature and at -40 and 125 C, so the
testbench can move the die's temperature after a search.

The behavioural model (`model/`) is an ngspice deck with an OpenVAF oscillator and filter, PFD,
pump, sampler and DTC fitted to the block benches at the same corner, and the logic through
Verilator d_cosim. The sampler's decision points and the pump's lock point are measured together
at the PFD's pins with the phase path wired as in the loop (`benches/phase_frame.py`), because the
PFD and the sampler see the same reference and divider edges. The model and the spur replay place
the sampler at that distance from their own lock point. `model/noise.py` is the noise budget (ring, bias noise into the ring, pump,
filter resistors and the edges of ref_buf, the PFD, the DTC, the divider and div_out), `model/spurs.py` the spur measurement, and
`model/replay.py` a reference-rate replay of the loop's equations for 2^21-cycle spur runs, because
the ngspice model is too slow for them.

## Results

Figures at the typical corner (tt, 1.2 V and 1.5 V, 27 C) unless a corner is named. The DTC is
simulated from its extracted layout, every other block from its schematic netlist with estimated
wire loads ("schematic"). Runs of commits that do not hold commit 64db85c, where the DTC's layout
entered the sign-off configuration, simulated the DTC's schematic too: of the runs named here,
those of commits 5e24ddd and 03eeba8. The run named is the command that made the figure.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| Output range, lowest setting start | 1.89 GHz typ, 1.47 slow, 2.64 fast | at most 2.8 | schematic | vco: `.ci/run` (signoff run), commit 5e24ddd |
| Output range, highest setting end | 5.57 GHz typ, 4.09 slow, 7.79 fast | at least 3.6 | schematic | vco: `.ci/run` (signoff run), commit 5e24ddd |
| Smallest overlap of adjacent settings | 7.64% typ, 4.39% slow, 13.18% fast | at least 3% | schematic | vco: `.ci/run` (signoff run), commit 5e24ddd |
| Fine-range margin (own row) | -2.23% typ, -2.59% slow, -1.04% fast | at least 0 | schematic | vco: `.ci/run` (signoff run), commit 5e24ddd |
| Drift of a setting, -40 to 125 C, trim code 8 | -4.59% typ, +2.97% slow, -6.76% fast | plan 3% | schematic | vco: `.ci/run` (signoff run), commit 5e24ddd |
| Kvco at the setting of 3.56 GHz | 0.88 GHz/V typ, 0.60 slow, 1.10 fast | plan 0.4 to 0.8 | schematic | vco: `.ci/run` (signoff run), commit 5e24ddd |
| Ring and vco_buf current | 2.13 and 1.01 mA typ; 2.25 and 1.15 mA fast | 4.0 and 1.0 mA | schematic | vco: `.ci/run` (signoff run), commit 5e24ddd |
| Ring trim, one code and codes 0 and 15 against 8 | 0.95 to 0.98% and -7.37, +7.02% typ; 0.74 to 0.78% and -5.84, +5.43% slow; 1.18 to 1.22% and -9.08, +8.80% fast | plan about 1% | schematic | vco: `.ci/run` (signoff run), commit 5e24ddd |
| vctrl window thresholds and current | 0.451 and 0.749 V, 11.4 uA typ; 0.461 and 0.764 V slow; 0.444 and 0.737 V fast | 0.45 and 0.75 V +-20 mV | schematic | vco: `.ci/run` (signoff run), commit 5e24ddd |
| vco_buf swing at 3.6 GHz into the first divider cell and out_buf | 240 mVppd slow, 310 typ, 370 fast | plan 300 mVppd | schematic | div: `.ci/run` (signoff run), commit 5e24ddd |
| Divider count errors, 16 to 31 at 4.2 GHz, driven from vco_buf | 2 typ (21 as 20, 22 as 23), 8 fast (every odd modulus one short), does not divide at slow | 0 | schematic | div: `.ci/run` (signoff run), commit 5e24ddd |
| Divider chain current | 3.12 mA typ, 2.32 slow, 4.08 fast | plan 3.5 mA | schematic | div: `.ci/run` (signoff run), commit 5e24ddd |
| div_clk high time | 2.81 ns typ, 2.86 fast | plan 2.5 to 4 | schematic | div: `.ci/run` (signoff run), commit 5e24ddd |
| DTC INL, untrimmed, from the line through codes 0 and 1023 | 1.18 ps typ, 0.94 slow, 1.08 fast, over 44 of the 1024 codes: codes 0 and 1023, every coarse step and 11 codes with fine bits set (each fine bit alone, the fine bits full at four coarse settings, two others); the other codes are not measured | at most 4 | extracted layout | dtc: `.ci/run` (signoff run), commit 27c90d3 |
| DTC INL, ten mismatch samples at typ, the same 44 codes | 1.53 to 2.96 ps | at most 4 | extracted layout | dtc: `.ci/run` (signoff run), commit 27c90d3 |
| DTC span | 1051.7 ps typ, 1344.9 slow, 817.8 fast | at least 714 | extracted layout | dtc: `.ci/run` (signoff run), commit 27c90d3 |
| DTC step | 1.028 ps typ, 1.315 slow, 0.799 fast | at most 1.45 at slow (own row) | extracted layout | dtc: `.ci/run` (signoff run), commit 27c90d3 |
| DTC latest edge before div_clk falls | 0.960 ns typ, 0.349 slow, 1.419 fast | at least 0.3 at slow (own row) | extracted layout | dtc: `.ci/run` (signoff run), commit 27c90d3 |
| DTC code on the wrong edge (codes alternating 0 and 1023) | none; largest difference 0.12 ps typ, 0.45 slow, 0.03 fast |  | extracted layout | dtc: `.ci/run` (signoff run), commit 27c90d3 |
| DTC power | 383 uW typ, 313 slow, 468 fast | plan 0.5 mW | extracted layout | dtc: `.ci/run` (signoff run), commit 27c90d3 |
| out_buf duty at 3.6 GHz into 100 fF | 49.38% typ, 52.98 slow, 49.90 fast, 47.12 at slow and -40 C | 45 to 55% (own rows) | schematic | outbuf: `.ci/run` (signoff run), commit 5e24ddd |
| PFD and pump lock point at vctrl 0.35, 0.6, 0.85 V | 2.03, 0.09, -1.18 ps typ; 9.30, 1.34, -7.71 ps slow; -0.36, 1.84, 3.33 ps fast; -27.1 ps at ff_wcs and 0.35 V | plan 3 | schematic | pump: `signoff sim` at slow and fast, commit 3acf3e4, and at typ, commit 4bba6c3 (the same pump) |
| Pump up/down mismatch | at most 0.68% | plan 2% | schematic | pump: `signoff sim` at slow and fast, commit 3acf3e4 |
| PFD and pump gain near lock over vctrl, per ampere of Icp | 2.02 to 2.47 typ, 2.13 to 2.60 slow, 1.92 to 2.36 fast |  | schematic | pump: `signoff sim` at slow and fast, commit 3acf3e4 |
| Sampler trim span and step | 50.0 ps and 1.61 ps typ, 68.7 and 2.22 slow, 39.6 and 1.28 fast | plan about +-24 ps in 1.5 ps steps | schematic | sampler: `signoff sim` at typ, slow and fast, commit 67e80df |
| Sampler decision at trim code 16 less the pump's lock point, both at the PFD's pins in the loop's wiring | 0.13 ps typ, -1.61 slow, -1.05 fast | plan 3 ps | schematic sampler, PFD and pump, extracted DTC | model: `signoff sim` at typ, slow and fast, commit e89dfda |
| Lock point inside the sampler trim's reach | 23.9 ps typ, 33.8 slow, 20.3 fast | at least 0 (own row) | schematic sampler, PFD and pump, extracted DTC | model: `signoff sim` at typ, slow and fast, commit e89dfda |
| PFD and pump gain at the pump's lock point in the loop's wiring, at the preset, the lower and the upper window threshold | 70.2, 69.9, 63.7 uA typ (code 51); 84.8, 85.1, 81.6 slow (code 68); 59.0, 53.9, 52.8 fast (code 38): 1.376, 1.247 and 1.552 uA a code at the preset | code rule 1.381 uA a code | schematic sampler, PFD and pump, extracted DTC | model: `signoff sim` at typ, slow and fast, commit e89dfda |
| Loop bandwidth at N = 22.4, 25.6, 28.8, at the preset and both window thresholds | 1.71 to 1.96 MHz typ, 1.74 to 2.02 slow, 1.74 to 1.97 fast | 1.4 to 2.6 MHz | model, with the gain above | model: `signoff sim` at typ, slow and fast, commit e89dfda |
| Loop bandwidth at the crossings, as above | 1.72 to 2.32 MHz slow_cold, 1.90 to 2.33 fast_hot_low; missed: 2.66 to 3.11 ss_bcs, 1.13 to 1.42 ff_wcs | 1.4 to 2.6 MHz (own rows) | model, with the gain at each crossing | response: `signoff sim crossings/gaitsynth_crossings.toml`, commit e89dfda |
| Phase margin, smallest over N and the three vctrl levels | 61.8 deg typ, 61.3 slow, 60.6 fast | at least 50 | model | model: `signoff sim` at typ, slow and fast, commit e89dfda |
| Lock from preset codes, closure to the lock pin | 4.22 us typ, 4.22 slow, 4.21 fast | at most 8 | model | model: `signoff sim` at typ, slow and fast, commit e89dfda |
| DTC gain error after the LMS trim, from the reset gain | 0.14% typ, 0.31 slow, 0.17 fast | at most 3% | model | model: `signoff sim` at typ, slow and fast, commit e89dfda |
| Time to a 3% gain error | 14.3 us typ, 24.6 slow, 16.4 fast | at most 100 us | model | model: `signoff sim` at typ, slow and fast, commit e89dfda |
| Model CPU a reference cycle | 13.6 ms typ, 14.2 slow, 12.9 fast | plan 0.5 ms |  | model: `.ci/run` (signoff run), commit 3fe66a0 |
| Integrated jitter, 10 kHz to 62.5 MHz, DTC on, x = M/2+1 | 15.56 ps slow, the worst of vctrl 0.35, 0.6 and 0.85 V (12.43, 11.85, 15.56; ring 11.98, bias route 9.85) | at most 10 (stretch 7) | model and noise budget, an estimate | jitter: `signoff sim` at slow, commit e89dfda |
| Integrated jitter in fallback | 15.70 ps slow | stretch, at most 30 | model and noise budget, an estimate | jitter: `signoff sim` at slow, commit e89dfda |
| Largest spur, x = 1, M/4+1, M/2+1 | -39.6, -42.9, -40.2 dBc slow | at most -35 | reference-rate replay with the DTC table of the corner | spurs: `signoff sim` at slow, commit 67e80df |
| Lock error, last 32 of 96 settling cycles | 6.21 ps typ, 11.96 slow, 6.41 fast | at most 25 | schematic, settling run (behavioural oscillator and divider) | loop: `.ci/run` (signoff run), commit 5e24ddd |
| Settled mean phase error and its drift over the settling run | -20.6 and +8.5 ps typ, -22.3 and +9.0 slow, -13.7 and +11.1 fast |  | schematic, settling run | loop: `.ci/run` (signoff run), commit 5e24ddd |
| Model against the settling run, largest difference | 10.9% of the step typ, 16.2 slow, 10.2 fast | at most 20% | model and schematic | loop: `.ci/run` (signoff run), commit 5e24ddd |
| Cycles with a wrong count or pump sign, ten cycles | 0 typ, 0 fast; all ten at slow, where the chain does not divide | 0 | schematic, whole synthesizer on transistors | loop: `.ci/run` (signoff run), commit 5e24ddd |
| Power of both supplies, without the logic | 11.75 mW typ | at most 20 | schematic, ten transistor cycles | loop: `.ci/run` (signoff run), commit 5e24ddd |
| Logic bench failures (697 checks) | 0 | 0 | RTL in Icarus, reference-rate loop model on the vco bench's tuning tables and trim steps at each corner, 27, -40 and 125 C (schematic, ring netlist of commit 468681e) | logic: `signoff sim`, commit e89dfda |
| Retune across the range and back, relock after a loss | retune at most 173 us, relock at most 164 us (2.0 to 2.6 us without a search) |  | RTL on the loop model | logic: `.ci/run` (signoff run), commit 5e24ddd |
| Temperature sweeps -40 to 125 C and back after a search at either end | lock held: 0 losses, 0 us with the pin high and vctrl past 0.35 to 0.85 V, 10 trim steps, codes 5 to 12 | 0 and 0 (own rows) | RTL on the loop model | logic: `.ci/run` (signoff run), commit 5e24ddd |
| Unknown outputs after reset | 0 | 0 | RTL in Icarus | logic: `.ci/run` (signoff run), commit 5e24ddd |
| Logic size | 10,357 cells, 1472 flip-flops, 156,757 um^2 |  | yosys mapped to sg13g2_stdcell typ, unbuffered | yosys by hand on the logic of commit 8f4db35 |

Every row of the specification that is not met yet, and every part not built yet, is listed in
`signoff/pending` with its reason and best figure. CI prints that list.

## Closed loop

The loop bench (`benches/loop.py`) runs the specification's two-run form, because a full settling
run on transistors takes far more than 30 minutes a corner:

1. It measures the blocks at the corner: the coarse setting s = 8 bank + band that holds
   28.5 x 125 MHz (the top band of each bank from bank 0 upwards, then that bank from band 0 until
   a setting runs above the target, the closer of the two kept) and a quadratic fit of the
   frequency against vctrl at 0.45, 0.6 and 0.75 V there (ring_vco, vco_buf, the divider and
   out_buf on transistors), the DTC's D0 and step (G = Tref / step), and the reference buffer's
   delay. The pump code comes from the code rule at the measured Kvco and N, and samp_trim is 16.
2. The settling run has a behavioural oscillator and divider fitted to those measurements
   (`benches/behavioural.spice`). Every other block is transistors: ref_buf, dtc, pfd, cpump,
   loop_filter, bb_sampler, bias and the kit buffers that drive every control input. The code path
   runs in Icarus Verilog through d_cosim. The run starts from the preset vctrl with the divided
   edge 100 ps late and lasts 96 reference cycles. lock_error_ps is the largest deviation of the
   PFD phase error from its mean over the last 32 cycles. The behavioural model runs from the same
   preset state and step, and agreement_pct is the largest difference of the two phase-error
   records as a share of the step.
3. The second run is the whole synthesizer on transistors (`pll_top`) for ten reference cycles,
   started in lock from the settled vctrl, with p launched by kit flip-flops beside the divider
   chain on the falling edge of div_clk. Each cycle's oscillator count must equal 16 + p, and
   the pump's charge must have the sign of the phase error taken from the lock point, which is
   where the settling run's charge per cycle crosses zero. Errors within 2 ps of the lock point
   are not judged. cycle_errors counts the ten cycles that fail either check, and the settling
   run's own sign check is printed as settle_sign_errors. power_mw is the power of both supplies
   over the ten cycles, without the logic.

`make loop-full` runs the full settling run on transistors at the typical corner, outside CI.
`make loop-behavioural` runs the loop with ideal DTC, PFD and pump, which checks the signs and the
code timing alone.

## Spur replay against the model

The spur figure comes from the reference-rate replay (`model/replay.py`), which `make replay-check`
checks against the ngspice model on a shared window of 2^16 reference cycles at the slow corner,
Nint = 23 and x = M/4+1. The x = 1 spur is the largest, but its lines at multiples of 59.6 Hz
need the whole 2^21-cycle record, so the check takes x = M/4+1. Both sides are built from one
fit of the blocks at the corner. The model closes its loop from the preset codes with the DTC gain
held at Tref/LSB. The replay starts 512 cycles before the window from the model's vctrl and phase
error, and takes the residues and DTC codes that the logic gave the model. A second replay runs
its own modulator and code path from the same state, as the spur bench does. The spurs of both
output-phase records are read by `model/spurs.py` with the lowest tone at two periods of the window.

| figure | model | replay | source and run |
|---|---|---|---|
| Largest spur in the window | -57.91 dBc at 244.1 kHz | -57.92 dBc at 244.1 kHz (own modulator: -57.97 dBc at 183.1 kHz) | model and replay: `make replay-check`, slow, a copy of commit 03eeba8 with the files of the check, which commit 8f4db35 adds |
| Output phase, rms and rms difference | 1.561 mrad | difference 0.038 mrad | same run |
| Phase error, rms and rms difference | 0.389 ps | 0.389 ps, difference 0.0019 ps | same run |

The check holds the DTC gain, so the sign-LMS trim of the spur bench is not part of it, and it
sees no tone below 3.8 kHz. The model costs 14.3 ms of CPU a reference cycle here, and the whole
target about 30 minutes.

A replay of 2^21 cycles with the model's blocks and the gain held gives -49.5 dBc at 183.1 kHz,
against the spur bench's -43.4 dBc at x = M/4+1, which adds the background trim, its own 33-code
DTC table and a parametric pump. What makes up that gap has not been worked out.

## Planted faults

Each planted fault is a patch under `tests/faults/` that `signoff run` applies to a copy of the
project. The run must see the named row fail on that copy while it passes on the project.

| Patch | Slip | Caught by |
|---|---|---|
| `outbuf_feedback.patch` | out_buf's feedback resistor taken from the second inverter, so the pair latches | outbuf_swing, outbuf bench |
| `logic_lms_sign.patch` | the sign of the sign-LMS gain update inverted | logic_bench, logic bench |
| `circuit_filter_plate.patch` | C1 of the loop filter drawn with one plate of four | response_margin, response bench |
| `layout_unit_via.patch` | the via from one c9 unit's bottom plate to its plate line left out of the drawn DTC | lvs, `signoff/gaitsynth_dtc.toml` |

The clean CI run of commit 77e5df7 caught all four.

## Set-up and runs

The project needs the tools of this machine's image: ngspice 45, Icarus Verilog, Verilator, Yosys,
the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off command that judges every
figure against the specification's limits. Only a run whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

On a fresh machine, one command sets everything up and runs the main job (build, tests, sign-off
of every configuration, pending list):

    bash .ci/run

The benches add up to about eight hours of CPU on this machine, most of it the vco bench, the loop
bench's transistor runs, the model bench, the DTC bench's mismatch samples and the spur benches.
Every sign-off job starts at once, and every ngspice bench but the loop and logic benches runs at
nice 10, so that the three loop runs keep a core each. After the spec runs, the planted faults
rerun the benches of their rows. The run of CI made here on commit 27c90d3, in a fresh clone with
an empty HOME and nothing else on the machine, took 79 min 17 s on eight cores: 69 minutes of spec
runs (about 487 minutes of CPU) and 10 minutes of faults. Each bench's CPU in that run, as its own
`cpu_s` figure:

| Bench | CPU a run | Runs | Notes |
|---|---|---|---|
| vco | 2920 s typ, 2288 slow, 1668 fast | 3 | |
| loop | 1933 s typ, 1281 slow, 2682 fast | 3 | |
| model | 1273 s typ, 1314 slow, 1589 fast | 3 | with the sampler's decision and lock-point search at the PFD's pins, and the lock point and gain at the window's thresholds |
| dtc | 230 to 279 s | 13, and 3 more for the drawn DTC's configuration | |
| spur_mismatch | 249 to 276 s | 10 | |
| spurs | 739 to 754 s | 3 | |
| response | 585 s typ, 577 slow, 808 fast | 3, and 3 more for the filter-plate fault | with the lock point and gain at the preset and the window's thresholds |
| div | 313 s typ, 262 slow, 357 fast | 3 | |
| jitter | 684 s | 1 | |
| logic | 508 s | 1, and 1 more for the trim-sign fault | |
| outbuf | 9 to 10 s | 4, and 3 more for the feedback fault | |

and one sets up and runs the tests alone:

    python3 -m pip install -r requirements.txt && make test

While designing, one bench runs at one corner with

    signoff sim signoff/gaitsynth.toml BENCH --corner typ

The benches are vco, div, outbuf, dtc, pump, sampler, loop, model, jitter, spurs and logic. The
pump and sampler benches have no row in the configuration, because their three corners cost about
half an hour of CPU; `signoff run` judges their blocks through the loop and model benches, and their
own figures come from `signoff sim`.

`make crossings` runs each block's shortest bench at the crossings of the specification's ranges
(`crossings/gaitsynth_crossings.toml`, outside CI); the results are in `doc/crossings.md`.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.md` | ports, operation and results by source |
| `doc/design_review.rst` | the review of the plan, each finding with the run that covers it |
| `doc/registers.md` | the register map |
| `doc/crossings.md` | block benches at the crossings of the specification's ranges |
| `doc/notes/` | one note for each design failure, with its cause and fix |
| `doc/attempts/` | the three recorded attempts at each row still missed |
| `doc/plots/` | tuning curves, lock transient, phase noise by source |

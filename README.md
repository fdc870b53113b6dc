# gaitsynth

gaitsynth is a fractional-N core clock synthesizer IP on IHP SG13G2. It multiplies a 125 MHz
reference to 2.8 to 3.6 GHz. A 20-bit MASH 1-1 modulator sets the divide ratio every reference
cycle, and a digital-to-time converter (DTC) after the divider delays each divider edge by the
modulator's accumulated quantization error, so the phase detector sees a nearly constant phase.
A sign-LMS loop will trim the DTC gain against a bang-bang sampler, and when the trim fails the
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
beside the device. `circuits/phase_path.spice` and `circuits/pll_top.spice` only wire blocks and
are included by the benches.

The logic (`rtl/gaitsynth_logic.sv`, one module a file under `rtl/`) holds the APB registers
(`doc/registers.md`), the start-up sequencer, the band search over the 64 coarse settings with the
pump code rule, the lock detector, the MASH 1-1 and the DTC code path with its sign-LMS gain trim,
sampler trim and fallback. `benches/logic.py` runs its self-checking testbench on a reference-rate
model of the loop and its reset test in Icarus Verilog.

The behavioural model (`model/`) is an ngspice deck with an OpenVAF oscillator and filter, PFD,
pump, sampler and DTC fitted to the block benches at the same corner, and the logic through
Verilator d_cosim. `model/noise.py` is the noise budget, `model/spurs.py` the spur measurement, and
`model/replay.py` a reference-rate replay of the loop's equations for 2^21-cycle spur runs, because
the ngspice model is too slow for them.

## Results

Figures at the typical corner (tt, 1.2 V and 1.5 V, 27 C) unless a corner is named. "Schematic"
means transistors of the schematic netlists with estimated wire loads; nothing is extracted yet.
The run named is the command that made the figure.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| Output range, lowest band start | 2.35 GHz typ, 1.79 slow, 3.14 fast | at most 2.8 | schematic | `.ci/run` (signoff run), commit 8941f25 |
| Output range, highest band end | 5.39 GHz typ, 3.89 slow, 7.50 fast | at least 3.6 | schematic | `.ci/run` (signoff run), commit 8941f25 |
| Smallest band overlap | 5.2% typ, 1.45% slow, 7.9% fast | at least 3% | schematic | `.ci/run` (signoff run), commit 8941f25 |
| Kvco, band 2 | 1.43 GHz/V | plan 0.4 to 0.8 | schematic | `signoff sim` vco, typ |
| Band drift, -40 to 125 C | -9.9% typ, -11.2% slow, -10.9% fast | | schematic | `signoff sim` vco, each corner |
| Divider count errors, 16 to 31 at 4.2 GHz | 0 typ, 0 fast, does not divide at slow | 0 | schematic | `.ci/run` (signoff run), commit 8941f25 |
| div_clk high time | 2.87 to 2.96 ns | plan 2.5 to 4 | schematic | `signoff sim` div, typ |
| DTC span | 1039.8 ps typ, 1333.4 slow, 803.0 fast | at least 714 | schematic | `.ci/run` (signoff run), commit 8941f25 |
| DTC step | 1.017 ps typ, 1.303 slow, 0.785 fast | plan 1.45 at slow | schematic | `signoff sim` dtc, each corner |
| DTC INL, untrimmed | 11.6 ps typ, 15.5 slow, 6.7 fast | at most 4 | schematic | `.ci/run` (signoff run), commit 8941f25 |
| DTC code on the wrong edge (codes alternating 0 and 1023) | none, 1.6 ps largest difference | | schematic | `signoff sim` dtc, each corner |
| PFD reset pulse | 191 ps typ, 251 slow, 145 fast | plan 150 to 250 | schematic | `signoff sim` pump, each corner |
| Pump up/down mismatch | 0.45% typ, 3.6% slow, 0.18% fast | plan 2% | schematic | `signoff sim` pump, each corner |
| Sampler offset | -0.4 ps typ, 1.5 slow, -1.5 fast | plan 3 | schematic | `signoff sim` sampler, each corner |
| out_buf duty at 3.6 GHz | 49.2 to 50.6% | plan 45 to 55% | schematic | `signoff sim` sampler, each corner |
| Loop phase margin, first-cut filter | 61.4 degrees at 1.99 MHz | at least 50 | loop-gain calculation | `make test`, tests/test_loopgain.py |
| Lock error, last 32 cycles | 12.6 ps typ, 15.5 slow, 10.0 fast | at most 25 | schematic, settling run (behavioural oscillator and divider) | `.ci/run` (signoff run), commit 8941f25 |
| Cycles with a wrong count or pump sign, ten cycles | 0 typ, 58 slow, 6 fast | 0 | schematic, whole synthesizer on transistors | `.ci/run` (signoff run), commit 8941f25 |
| Power of both supplies, without the logic | 12.16 mW | at most 20 | schematic, ten transistor cycles | `.ci/run` (signoff run), commit 8941f25 |
| Loop bench CPU at typ | 1699 s settling, 799 s ten cycles, 2795 s in all | | | `.ci/run` (signoff run), commit 8941f25 |
| DTC INL with mismatch, ten samples at typ | 10.4 to 14.8 ps | at most 4 | schematic | `.ci/run` (signoff run), commit 8941f25 |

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

## Set-up and runs

The project needs the tools of this machine's image: ngspice 45, Icarus Verilog, Verilator, Yosys,
the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off command that judges every
figure against the specification's limits. Only a run whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

On a fresh machine, one command sets everything up and runs the main job (build, tests, sign-off
of every configuration, pending list):

    bash .ci/run

and one sets up and runs the tests alone:

    python3 -m pip install -r requirements.txt && make test

While designing, one bench runs at one corner with

    signoff sim signoff/gaitsynth.toml BENCH --corner typ

The benches are vco, div, outbuf, dtc, pump, sampler, loop, model, jitter, spurs and logic. The
pump and sampler benches have no row in the configuration, because their three corners cost about
an hour of CPU; `signoff run` judges their blocks through the loop and model benches, and their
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

# gaitsynth

gaitsynth is a fractional-N core clock synthesizer IP on IHP SG13G2. It multiplies a 125 MHz
reference to 2.8 to 3.6 GHz. A 20-bit MASH 1-1 modulator sets the divide ratio every reference
cycle, and a digital-to-time converter (DTC) after the divider delays each divider edge by the
modulator's accumulated quantization error, so the phase detector sees a nearly constant phase.
A sign-LMS loop trims the DTC gain against a bang-bang sampler, and when the trim fails the DTC
is bypassed and the loop runs uncancelled (fallback).

```
 ref_in -> ref_buf --------------------------+--------------> pfd -> cpump -> loop_filter -> vctrl
                                              |                ^                              |
                                              +-> bb_sampler <-+                              v
                                                     | early   | div_dtc          bias -> ring_vco (1.5 V)
                                                     v         |                              |
 logic: mash11, dtc_cal, ...      code, bypass -> dtc <- div_out <- div23 x4 <- vco_buf -> out_buf -> clk_out
                                  p[3:0] ------------------------^
```

RESULTS_TABLE

## Set-up and runs

The project needs the tools of this machine's image: ngspice 45, Verilator, Icarus Verilog,
Yosys, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off command that
judges every figure against the specification's limits. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list
(`signoff/pending`), which CI prints.

On a fresh machine, one command sets everything up and runs the main job (build, tests, sign-off
of every configuration, pending list):

    bash .ci/run

and one sets up and runs the tests alone:

    python3 -m pip install -r requirements.txt && make test

While designing, one bench runs at one corner with

    signoff sim signoff/gaitsynth.toml BENCH --corner typ

LAYOUT_SECTION

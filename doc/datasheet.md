# gaitsynth datasheet

gaitsynth synthesizes a 2.8 to 3.6 GHz core clock from a 125 MHz reference on IHP SG13G2. The
output frequency is (Nint + x / 2^20) x 125 MHz with Nint from 22 to 28, a step of 119.2 Hz. A
MASH 1-1 modulator sets the divider's modulus each reference cycle, and a DTC after the divider
cancels the modulator's quantization error before the phase detector.

This edition covers the first closed loop. The register block, sequencer, band search, lock
detector and DTC gain trim are not built, so the band, pump code, DTC gain and vctrl are preset
from block measurements, and the DTC always runs (no fallback yet).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd_osc | supply | 1.5 V +-5%, ring_vco, vco_buf and bias |
| vdd | supply | 1.2 V +-5%, every other block and the logic |
| vss | ground | common ground |
| ref_in | input | 125 MHz CMOS reference, 1.2 V swing |
| clk_out | output | 2.8 to 3.6 GHz CMOS clock into 100 fF |

Internal controls of `pll_top`, driven by the logic through kit buffers:

| Signal | Width | Description |
|---|---|---|
| b | 3 | oscillator band |
| p | 4 | divider modulus 16 + p, launched on the falling edge of div_clk, counted from the next rising edge on |
| c | 10 | DTC code, launched on the falling edge of div_clk |
| bypass | 1 | DTC bypass |
| icp | 4 | pump current 12.5 uA x (icp + 1) |
| force | 2 | vctrl forced off, to Vlo, Vmid or Vhi |
| en | 1 | bias enable |

## Operation

The divider counts 16 + p oscillator cycles. With p launched on the falling edge k of div_clk,
the cycle from rising edge k+1 to k+2 is counted with it. The DTC code launched on the same
falling edge delays rising edge k+1, which closes the cycle counted with the previous p, so
dtc_cal computes the code from the residue launched one edge earlier:
code = floor(G (1 - r) / N + u), clamped to 0 to 1023, with G = Tref / DTC step.

## Results by source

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

All figures come from schematic netlists with estimated wire loads. No jitter or spur figure is
given yet: the noise budget and the spur code are not built, and a noiseless transient gives no
random jitter.

# gaitsynth datasheet

gaitsynth synthesizes a 2.8 to 3.6 GHz core clock from a 125 MHz reference on IHP SG13G2. The
output frequency is (Nint + x / 2^20) x 125 MHz with Nint from 22 to 28, a step of 119.2 Hz. A
MASH 1-1 modulator sets the divider's modulus each reference cycle, and a DTC after the divider
cancels the modulator's quantization error before the phase detector.

The loop runs in one of two modes. With the DTC on, the DTC delays each divider edge by the
modulator's residue scaled by the trimmed gain G, so the PFD sees a nearly constant phase. In
fallback the DTC is bypassed and the loop runs uncancelled, with the modulator's full phase error
at the PFD. Fallback is set by the trim when calibration fails, or by a register bit.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd_osc | supply | 1.5 V +-5%, ring_vco, vco_buf and bias |
| vdd | supply | 1.2 V +-5%, every other block and the logic |
| vss | ground | common ground |
| ref_in | input | 125 MHz CMOS reference, 1.2 V swing |
| clk_out | output | 2.8 to 3.6 GHz CMOS clock into 100 fF |
| rst_n | input | asynchronous reset, active low |
| paddr[5:0], psel, penable, pwrite, pwdata[31:0] | input | APB register port on ref_clk |
| prdata[31:0], pready | output | APB read data |
| lock | output | lock status, on ref_clk |
| fallback | output | high while the DTC is bypassed |

Controls between the logic and the analog blocks, each driven through a kit buffer:

| Signal | Width | Description |
|---|---|---|
| band | 3 | ring tail-current band |
| bank | 3 | ring capacitor bank; the coarse setting is s = 8 bank + band, frequency rising with s |
| p | 4 | divider modulus 16 + p, launched on the falling edge of div_clk |
| code | 10 | DTC code, launched on the falling edge of div_clk |
| bypass | 1 | DTC bypass |
| icp | 7 | pump current, icp units of ib/25 (about 0.57 uA) |
| samp_trim | 5 | sampler clock delay, code 16 at the centre, about 1.3 to 2.2 ps a step |
| vforce | 2 | vctrl off, forced to Vlo, Vmid or Vhi |
| bias_en | 1 | bias enable |

The registers are listed in the register map (`doc/registers.md`).

## Operation

After reset the sequencer waits for the bias to settle, then searches the coarse setting with
vctrl forced to Vmid. The search counts div_clk over the settings from s = 0 upwards, keeps the
closer of the two settings around the midpoint of the programmed and calibration frequencies, and
checks both between that setting's Vlo and Vhi counts. The Vhi and Vlo counts give Kvco, from
which the pump code is set to code = round(1.833e9 / (Kvco / N)), so that the loop gain holds its
design value. The loop then closes at the calibration ratio x = M/2+1, the sampler trim centres
the bang-bang sampler on the pump's lock point, and the sign-LMS trims G from a preset offset by
about 10%. The programmed x is then loaded, the trim continues in the background, and the lock
pin rises once lock is seen at the programmed ratio. With a preset gain (CONTROL.gain_preset_valid)
the foreground trim is skipped and the first lock releases the pin.

The divider counts 16 + p oscillator cycles. With p launched on falling edge k of div_clk, the
cycle from rising edge k+1 to k+2 is counted with it. The DTC code launched on the same falling
edge delays rising edge k+1, so the code is computed from the residue launched one edge earlier:
code = floor(G (1 - r) / N + u), clamped to 0 to 1023.

Lock is declared when the running sum of (count - 32) over eight windows of 32 reference cycles
stays within one count, and lost when the running sum since lock reaches two. Calibration fails
when G sits at a limit for 1024 updates, or when the sampler does not change in the first 4096
updates of the foreground trim. A failure sets fallback and the calibration-failure status bit,
and the loop keeps its lock.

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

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
| track | 4 | ring frequency trim, about 1% a code, code 8 after reset and at every band search |
| p | 4 | divider modulus 16 + p, taken by the launch flip-flops beside the divider on the falling edge of div_clk after the logic's own |
| code | 10 | DTC code, launched on the falling edge of div_clk |
| bypass | 1 | DTC bypass |
| icp | 7 | pump current, icp units of ib/25 (about 0.57 uA) |
| samp_trim | 5 | sampler clock delay, code 16 at the centre, about 1.3 to 2.2 ps a step |
| vforce | 2 | vctrl off, forced to Vlo, Vmid or Vhi |
| bias_en | 1 | bias enable |
| win_lo, win_hi | 1 each | from vctrl_win to the logic: vctrl below 0.45 V, above 0.75 V |

The registers are listed in the register map (`doc/registers.md`).

## Operation

After reset the sequencer waits for the bias to settle, then searches the coarse setting with
vctrl forced to Vmid. The search counts div_clk over the settings from s = 0 upwards, keeps the
closer of the two settings around the midpoint of the programmed and calibration frequencies, and
checks both between that setting's Vlo and Vhi counts. A third count at Vmid follows, and Kvco is
taken as the slope at the lock point of the quadratic through the three counts. The pump code is
set to code = round(1.810e9 / (Kvco / N)), so that the loop gain holds its design value. Each
count lasts 4096 reference cycles, and a search takes about 13,000 to 30,000 reference cycles
(100 to 240 us). The loop then closes at the calibration ratio x = M/2+1, the sampler trim centres
the bang-bang sampler on the pump's lock point, and the sign-LMS trims G from the GAIN register
(the reset gain after a reset) plus 9.4%, with a large step that halves as the updates balance,
until it converges (4096 to 16384 updates). The programmed x is then loaded, the trim continues in the background, and the lock
pin rises once lock is seen at the programmed ratio. With a preset gain (CONTROL.gain_preset_valid)
the foreground trim is skipped and the first lock releases the pin.

The divider counts 16 + p oscillator cycles. The logic hands p over on falling edge k of div_clk,
the launch flip-flops beside the divider chain take it on falling edge k+1, and the cycle from
rising edge k+2 to k+3 is counted with it (rising edge k+1 follows falling edge k). The DTC code
launched on falling edge k+2 delays rising edge k+3, which closes that cycle, so the logic
launches the residue of each modulator step two edges after its p:
code = floor(G (1 - r) / N + u), clamped to 0 to 1023.

Lock is declared when the running sum of (count - 32) over eight windows of 32 reference cycles
stays within one count, and lost when the running sum since lock reaches two. Calibration fails
when G sits at a limit for 1024 updates, when the sampler does not change in the first 4096
updates of the foreground trim, or when the foreground trim has not converged after 16384 cycles. A failure sets fallback and the calibration-failure status bit,
and the loop keeps its lock.

A FREQUENCY write whose ratio lies outside the reach of the kept coarse setting (its counts at
vctrl 0.35 and 0.85 V) lowers the lock pin, holds the trim and reruns the band search, and the loop
closes at the new ratio without a foreground trim. A loss of lock holds the trim for up to 2048
reference cycles (16.4 us). If lock has not returned by then the search reruns, and the pin rises
again with the new lock. The retune and search-failed status bits say which event took place
(`doc/registers.md`).

A coarse setting drifts by 2 to 7% from -40 to 125 C, more than its fine range can hold. The
ring therefore has a 4-bit frequency trim (track), and a window comparator (vctrl_win) reports
when vctrl leaves 0.45 to 0.75 V. While lock is held, a window output that stays high for 256
reference cycles steps the trim by one code toward the middle of the window, and a hold-off of
1024 cycles follows. Each step moves the frequency by 0.7 to 1.3% and the loop follows it with
lock held. Codes 0 and 15 lie 5.8 to 9.1% below and above code 8. Tracking is enabled by
CONTROL.track_enable, and STATUS.track reads the code.

## Results by source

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

The DTC is simulated from its extracted layout, every other block from its schematic netlist with
estimated wire loads (marked schematic). Runs of commits that do not hold commit 64db85c, where the
DTC's layout entered the sign-off configuration, simulated the DTC's schematic too: of the runs
named here, those of commit 5e24ddd. Jitter figures are estimates from the noise budget, because
ngspice has no periodic noise analysis and its devices are silent in transient; the deterministic
residue of a noiseless replay is listed apart in the jitter bench and added in root sum of squares.
The budget holds the ring, the pump, the filter resistors and the edge noise of ref_buf, the PFD
and the DTC, each from .noise at the bias of its crossing. The DTC counts with the DTC on, and its
bypass in fallback. At the slow corner the edges add 0.03 ps (ref_buf), 0.21 ps (PFD) and 0.58 ps
(DTC at code 512) to the output jitter (jitter bench, `signoff sim` at slow, commit e89dfda), far
below the ring and the bias cell's noise into the ring in the results table.

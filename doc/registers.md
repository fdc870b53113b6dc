# Register map

The registers sit on the APB port and are clocked by ref_clk. Every access takes two cycles with
pready held high, and addresses are byte addresses of 32-bit words (paddr[1:0] is ignored). Bits
not listed read as zero and ignore writes.

| Offset | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | CONTROL | read/write | 0x0d | control bits, below |
| 0x04 | FREQUENCY | read/write | 0x1c80001 | N = Nint + x / 2^20: Nint in [24:20], x in [19:0] |
| 0x08 | OVERRIDE | read/write | 0 | coarse setting and pump code presets, below |
| 0x0c | STATUS | read, write one to clear | | status, below |
| 0x10 | GAIN | write: preset, read: trimmed gain | 8000.0 | DTC gain G in steps per reference period, Q16.12 in [27:0] |
| 0x14 | TRIM | read | 16 | samp_trim in [4:0] |
| 0x18 | PRESET | read/write | 8000.0 | the preset gain, the same register that a write to GAIN sets |

## CONTROL

| Bit | Name | Function |
|---|---|---|
| 0 | enable | starts the sequence from bias settle; clearing it returns the sequencer to idle |
| 1 | dither | 1-bit LFSR dither on the LSB of the modulator input |
| 2 | dtc_enable | DTC in the path; when clear the DTC is bypassed and fallback reads high |
| 3 | lms_enable | gain trim and sampler trim |
| 4 | force_fallback | bypasses the DTC and stops the trim |
| 5 | code_dither | dither u of half a DTC step on the code |
| 6 | gain_preset_valid | the preset gain is used as it is, so the foreground trim is skipped |

The reset value starts the loop at N = 28.5 with the DTC and the trim on.

## FREQUENCY

A write whose ratio lies outside 22.4 to 28.8 (a word below 23488103 or above 30198988) is refused.
The register keeps its old value, the loop keeps its frequency, and STATUS.refused is set. An
accepted word crosses into the div_clk domain through a request and acknowledge handshake and is
loaded into the modulator together with the rescaled G/N of the code path, on one falling edge of
div_clk. The divider counts the first modulus of the new ratio from the third rising edge of div_clk
after that edge, because p passes the launch flip-flops beside the divider.

## OVERRIDE

| Bits | Function |
|---|---|
| [5:0] | coarse setting s = 8 bank + band |
| 6 | use [5:0] instead of the band search |
| [14:8] | pump code icp |
| 15 | use [14:8] instead of the code from the measured Kvco |

With both overrides set, the band search is skipped. With the setting alone, the search measures
Kvco at that setting. These are the preset codes of the lock-time row.

## STATUS

| Bits | Name | Function |
|---|---|---|
| 0 | lock | the lock pin |
| 1 | lock_lost | set when lock is lost; write one to clear |
| 2 | calibration_failed | the gain trim failed; cleared when enable is set again |
| 3 | fallback | the DTC is bypassed |
| 4 | refused | a FREQUENCY write was refused; write one to clear |
| [11:8] | state | sequencer state, below |
| [21:16] | setting | coarse setting in use |
| [30:24] | icp | pump code in use |

| State | Name | Operation |
|---|---|---|
| 0 | idle | bias off, filter forced to Vmid |
| 1 | bias | bias on, 256 reference cycles of settling |
| 2 | search | band search and pump code |
| 3 | close | loop closed at x_cal = M/2+1 (or at the programmed x with a preset gain), waiting for lock |
| 4 | foreground | gain trim at x_cal for 6144 reference cycles |
| 5 | load | programmed x loaded, waiting for lock |
| 6 | run | lock pin high, background trim |
| 7 | relock | lock lost in run, waiting for lock |
| 8 | fallback | DTC bypassed, lock pin high once lock is seen |

## GAIN and the trim

G is held as G/N in Q12.18 inside the div_clk domain. The code path multiplies it by 1 - r once a
cycle. A sequential divider forms G/N from the preset and, when the ratio changes, from G = (G/N) N
and the new N, so no divide sits in the div_clk path. A read of GAIN returns (G/N) N, refreshed
at least every 120 div_clk cycles.

The foreground trim starts from the preset plus 9.4%. G/N is held between 190 and 520. The trim
fails when G/N stays within one unit of either limit for 1024 updates, or when the sampler's output
does not change during the first 4096 updates of the foreground trim. A failure bypasses the DTC
and sets calibration_failed and fallback. The loop keeps its lock and the pin rises once lock is
seen in fallback.

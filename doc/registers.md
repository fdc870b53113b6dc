# Register map

The registers sit on the APB port and are clocked by ref_clk. Every access takes two cycles with
pready held high, and addresses are byte addresses of 32-bit words (paddr[1:0] is ignored). Bits
not listed read as zero and ignore writes.

| Offset | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | CONTROL | read/write | 0x8d | control bits, below |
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
| 7 | track_enable | steps the ring's frequency trim from the vctrl window comparator, below |

The reset value starts the loop at N = 28.5 with the DTC, the gain trim and trim tracking on.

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
| 5 | retune | set when a FREQUENCY write outside the reach of the setting in use started the band search; write one to clear |
| 6 | search_failed | set when a band search ended with the programmed ratio outside the reach of the setting it chose; write one to clear |
| [11:8] | state | sequencer state, below |
| [15:12] | track | frequency trim code in use |
| [21:16] | setting | coarse setting in use |
| [30:24] | icp | pump code in use |

| State | Name | Operation |
|---|---|---|
| 0 | idle | bias off, filter forced to Vmid |
| 1 | bias | bias on, 256 reference cycles of settling |
| 2 | search | band search and pump code, at start-up, after a retune and after a loss of lock |
| 3 | close | loop closed at x_cal = M/2+1 (or at the programmed x with a preset gain), waiting for lock; the search runs again after 2048 cycles without lock |
| 4 | foreground | gain trim at x_cal until it converges (4096 to 16384 updates); the programmed x is loaded when it ends |
| 5 | load | programmed x loaded, waiting for lock |
| 6 | run | lock pin high, background trim |
| 7 | relock | lock lost in run, or a retune or relock search finished, waiting for lock with the trim held |
| 8 | fallback | DTC bypassed, lock pin high once lock is seen |

The lock pin is high in run, and in fallback once lock is seen. It is low in every other state.

## Retune and relock

The band search keeps the counts of the chosen setting at 0.35 and 0.85 V. They give the lowest
and highest ratio that the setting reaches, its reach. A FREQUENCY write inside the reach is loaded
with the loop closed and the lock pin held high. A write outside it drops the pin, sets
STATUS.retune and starts the band search again with the trim held, so that G is carried across
the change of ratio. The loop is then closed at the new ratio in the relock state, without a
foreground trim, and the background trim resumes once the pin rises. With both overrides set the
reach covers every ratio and no write starts a search.

A loss of lock in run drops the pin, sets STATUS.lock_lost and holds the trim. If the detector sees
lock again within 2048 reference cycles, the pin rises and the background trim resumes. Otherwise
the band search runs again and the loop is closed at the programmed ratio. A loss that follows a
relock without a search starts the search at once. Such a loop has vctrl at a rail, usually from
temperature drift, and would otherwise raise the pin for short spells between losses. The same wait
and search apply in the close and load states, and in fallback, where the DTC stays bypassed. In
the close state of start-up the search is the start-up one, so the foreground trim still follows.

| Event | Pin | STATUS | Search | Trim |
|---|---|---|---|---|
| write inside the reach | held high | | none | runs |
| write outside the reach | low until lock | retune | at once | held until lock |
| loss, lock back within 2048 cycles | low until lock | lock_lost | none | held until lock |
| loss, no lock within 2048 cycles | low until lock | lock_lost | after the wait | held until lock |
| loss after a relock without a search | low until lock | lock_lost | at once | held until lock |
| search whose setting misses the ratio | low | search_failed | repeated after each wait | not running |

STATUS.search_failed is set when the counts of the chosen setting do not bracket the programmed
ratio. The loop is closed anyway. If it does not lock, the wait runs out and the search is repeated,
so the pin stays low until a setting reaches the ratio.

A setting drifts by more than half its fine range between -40 and 125 °C. Trim tracking, below,
holds lock over that range. A loop whose trim has reached its end code loses lock and regains it by
the search, with the loop open for the length of a search.

## Trim tracking

The ring has a 4-bit binary frequency trim, track. Its frequency rises with the code by about 1% a
step, so codes 0 to 15 span about -8% to +7% around code 8. A window comparator on vctrl reports
whether vctrl has left 0.45 to 0.75 V, inside the fine range of 0.35 to 0.85 V.

| Port | Direction | Function |
|---|---|---|
| track[3:0] | output | frequency trim code of the ring, 8 after reset |
| win_lo | input | high while vctrl is below 0.45 V, asynchronous |
| win_hi | input | high while vctrl is above 0.75 V, asynchronous |

win_lo and win_hi each pass two ref_clk flip-flops. While CONTROL.track_enable is set and the lock
pin is high, one of them held high for 256 consecutive reference cycles steps track by one toward the
middle of the window. win_hi raises the code and win_lo lowers it. A hold-off of 1024 reference
cycles follows each step, so that the loop settles before the count starts again. A window input
that falls, or both inputs high at once, restarts the count. A step moves vctrl by 1% of frequency
over Kvco, 30 to 50 mV, and the loop follows it with a phase error well below a reference period.

Every band search sets track to 8 before it counts, so the reach and the pump code are measured at
code 8. Tracking stops while the pin is low, so the code holds through a relock without a search.
It does not run in the close and foreground states either. The foreground trim takes the sampler's
decisions as its error, and a step would put several hundred picoseconds of phase error on them
while the gain converges.

| Event | Pin | STATUS | Search | track |
|---|---|---|---|---|
| vctrl leaves the window with the pin high | held high | | none | one step, then one per hold-off while the window holds |
| the window holds at code 0 or 15 | low once vctrl passes its rail | lock_lost | as for a loss | held until the search, then 8 |
| band search | | | | 8 |

Note that the reach is kept in counts at code 8. After tracking has moved the code, a FREQUENCY
write near an end of the reach can need vctrl past its rail. The loop then loses lock and recovers
as after any loss.

## GAIN and the trim

G is held as G/N in Q12.18 inside the div_clk domain. The code path multiplies it by 1 - r once a
cycle. A sequential divider forms G/N from the preset and, when the ratio changes, from G = (G/N) N
and the new N, so no divide sits in the div_clk path. A read of GAIN returns (G/N) N, refreshed
at least every 120 div_clk cycles.

The foreground trim starts from the preset plus 9.4% with a step eight times the background step.
Every 256 updates it compares the updates that raised G/N with those that lowered it, counting only
those with |r - rbar| above 1/8 cycle. A window within 32 of balance halves the step, and a
balanced window at the background step ends the foreground trim, never before its first 4096
updates. G/N is held between 190 and 520. The trim fails when G/N stays within one unit of either
limit for 1024 updates, when the sampler's output does not change during the first 4096 updates
of the foreground trim, or when the foreground trim has not ended 16384 cycles after it started. A failure bypasses the DTC
and sets calibration_failed and fallback. The loop keeps its lock and the pin rises once lock is
seen in fallback.

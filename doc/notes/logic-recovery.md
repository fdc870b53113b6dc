# Retune, relock and temperature in the logic bench

The figures below come from `signoff sim signoff/gaitsynth.toml logic` (RTL in Icarus, the loop
model of the logic bench). The oscillator takes the vco bench's schematic tuning tables at each
corner's own temperature and at -40 and 125 °C, with a line in temperature between them. In these
cases the ring is held at its measured frequency beyond 0.35 and 0.85 V, because no curve was
measured there, so a loop whose setting can't reach the ratio loses lock instead of running on an
extrapolated line.

| Case | typ | slow | fast |
|---|---|---|---|
| retune 22.4 to 28.8, write to lock pin | 148.4 µs | 171.9 µs | 124.7 µs |
| retune 28.8 to 22.4, write to lock pin | 132.9 µs | 154.3 µs | 107.8 µs |
| filter charge dumped, loss to lock pin | 2.0 µs | 2.0 µs | 2.6 µs |
| filter shorted past the wait, loss to lock pin | 143.3 µs | 162.9 µs | 116.8 µs |
| sweep after a search at -40 °C, losses | 1 | 0 | 2 |
| sweep after a search at 125 °C, losses | 0 | 0 | 0 |

Each sweep runs at N = 28.5 + 1/M from its end of the range to the other and back, 62,500
reference cycles (0.5 ms) each way. The retunes and the shorted filter each take one band search,
and the dump relocks without one. At typ a retune from 22.4 to 28.8 in fallback locks 148.4 µs
after the write with the DTC still bypassed, and a preset setting that can't reach N = 28.5 sets
search_failed and keeps the pin low while the search repeats (5 searches in 60,000 cycles). Every
check of the full run passed (531 checks, 0 failures, 476 s of CPU).

In temperature_cold_fast the search at -40 °C left vctrl too close to its upper end for the drift
to 125 °C. The loop lost lock twice and regained it by one search, 124.9 µs after the second
loss. In temperature_cold_typ it lost lock once near 125 °C and the detector saw lock again 2 µs
later, while vctrl was still at its rail. The frequency error there stayed below the detector's
resolution (one count in 256 reference cycles) until the sweep turned back, so the pin stayed high
for 31.8 µs with the ring at its 0.85 V frequency. Across all six sweeps the pin was high for 46 µs
with vctrl outside 0.35 to 0.85 V (rail_lock_us).

The logic can regain lock over temperature but can't hold it, because it has no view of vctrl. A
loop that must keep lock from -40 to 125 °C after a search at either end needs either a fine range
that covers the drift plus half a coarse step, or a window comparator on vctrl that lets the logic
step the setting by one with the loop closed before vctrl reaches a rail.

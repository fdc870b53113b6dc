# Retune, relock and temperature in the logic bench

The figures below come from `signoff sim signoff/gaitsynth.toml logic` at typ on commit 2662693
(RTL in Icarus, the loop model of the logic bench, trim tracking on). The oscillator takes the vco bench's schematic tuning tables at each
corner's own temperature and at -40 and 125 °C, with a line in temperature between them. In these
cases the ring is held at its measured frequency beyond 0.35 and 0.85 V, because no curve was
measured there, so a loop whose setting can't reach the ratio loses lock instead of running on an
extrapolated line.

| Case | typ | slow | fast |
|---|---|---|---|
| retune 22.4 to 28.8, write to lock pin | 147.6 µs | 172.1 µs | 122.4 µs |
| retune 28.8 to 22.4, write to lock pin | 130.1 µs | 152.2 µs | 106.3 µs |
| filter charge dumped, loss to lock pin | 2.0 µs | 2.0 µs | 2.6 µs |
| filter shorted past the wait, loss to lock pin | 140.4 µs | 163.4 µs | 114.6 µs |
| sweep after a search at -40 °C, losses | 0 | 0 | 0 |
| sweep after a search at 125 °C, losses | 0 | 0 | 0 |

Each sweep runs at N = 28.5 + 1/M from its end of the range to the other and back, 62,500
reference cycles (0.5 ms) each way. The retunes and the shorted filter each take one band search,
and the dump relocks without one. At typ a retune from 22.4 to 28.8 in fallback locks 146.3 µs
after the write with the DTC still bypassed, and a preset setting that can't reach N = 28.5 sets
search_failed and keeps the pin low while the search repeats (5 searches in 60,000 cycles). Every
check of the full run passed (622 checks, 0 failures, 368 s of CPU).

Before trim tracking, the same sweeps lost lock twice in temperature_cold_fast, where the search at
-40 °C left vctrl too close to its upper end for the drift to 125 °C. Across the six sweeps the pin
was high for 15 µs with vctrl outside 0.35 to 0.85 V (temperature_losses = 2 and rail_lock_us = 15,
`.ci/run` on commit ebf590a). The sweeps with tracking are described in the note on trim tracking in
the logic bench.

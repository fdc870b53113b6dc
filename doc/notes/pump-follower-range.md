# Pump follower range

The follower that holds dum on out has a PMOS input pair only. At 1.14 V its tail runs out of
headroom above 0.7 V, and dum rises above out towards the top of the range. The table gives dum
minus out with the switches idle (a hand copy of the pump bench's current deck, code 42,
schematic, today's pump and the pump of commit b813c21).

| Corner | Follower | 0.3 V | 0.5 V | 0.7 V | 0.8 V | 0.9 V |
|---|---|---|---|---|---|---|
| slow | PMOS pair | 1.25 mV | 1.01 | 1.70 | 3.67 | 7.86 |
| slow | NMOS and PMOS pairs | -0.46 mV | -0.68 | -0.46 | 0.07 | 1.07 |
| ss_bcs | PMOS pair | 1.31 mV | 1.08 | 2.02 | 4.16 | 8.51 |
| ss_bcs | NMOS and PMOS pairs | -0.47 mV | -0.71 | -0.39 | 0.17 | 1.42 |

In the complementary version an NMOS pair (8/1 µm, a six-unit tail mirrored from ib) sits beside
the PMOS pair, and its currents are turned up through PMOS mirrors (4/2 µm) into the same NMOS
load. With it the up and down currents agree within 0.24% from 0.3 to 0.9 V at slow and ss_bcs,
against 1.3 and 1.7% at 0.9 V with the PMOS pair alone. In a hand deck with the switches idle,
dum lags a 10 mV step of out by up to 10.6 mV. At 0.3 and 0.6 V it is back within 0.8 mV of its
level 0.38 µs later at slow and ss_bcs, crossing it at most twice, and at fast and ff_wcs it
settles within 0.1 mV in 0.12 to 0.29 µs up to 0.9 V (schematic).

## Effect on the lock point

Whenever the main and dummy switches of one side are on together, they conduct between dum and
out. The net charge per cycle then moves by 0.2 to 0.35 fC for each millivolt of dum above out
(hand decks of the pump_offset attempt records, code 42). The present PFD turns each dummy switch
one inverter ahead of its main switch, so every pulse ends with such an overlap, and the old
follower's error at the top of the range is part of the lock point's movement over vctrl at slow.

## Status

The complementary follower is not in the netlist. With today's PFD it halves the lock point's
spread at slow, but it moves the typical and fast lock points by 0.6 to 4.5 ps (pump bench, commit
f7edf82, schematic), and re-sizing xbal_p to centre them did not make typ, slow and fast all
at least as good as today. A follower that tracks has to come together with a drive whose hand-over
does not depend on dum. The drives tried with it are listed under pump_offset in the attempts
records.

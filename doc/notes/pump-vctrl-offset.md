# Lock point against vctrl

The lock point moves with the output voltage because of how the steering switches hand the current
over between the dummy branch and out, not because the up and down currents differ.

## Currents

The currents were measured with the switches held on for 2.5 ns (the bench's current deck, up alone
and down alone, out held at each voltage, schematic, code 42). Up and down agree within 0.35% from
0.3 to 0.8 V at each of the three crossings, which is worth less than 1 ps of lock point.

| Crossing | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | Current |
|---|---|---|---|---|---|---|---|---|
| ss_bcs | 0.34% | 0.20% | 0.12% | -0.02% | -0.02% | 0.13% | 1.72% | 25.4 µA |
| fast_hot_low | 0.24% | 0.10% | 0.01% | -0.06% | -0.13% | -0.11% | 0.30% | 27.2 µA |
| ff_wcs | 0.03% | 0.00% | -0.05% | -0.15% | -0.25% | -0.27% | -0.08% | 22.9 µA |

The amplifier beside the dummy branch is not a follower that drives dum. It trims the sink gate
until dum, which carries only the source and sink currents while the main switches are off, settles
on out, so it matches the currents at the present output voltage, as the table shows. It holds dum
within 1.3 mV of out up to 0.7 V. Above that its PMOS pair runs out of tail headroom at 1.14 V, and
dum sits 4 to 8.5 mV above out at 0.8 to 0.9 V (ss_bcs). With the present PFD that error is part of
the lock point's movement at slow, and a follower with a second, NMOS input pair that removes it
moves the lock points at typ and fast instead (see the note on the pump follower's range).

## Switch hand-over

The node above the main and dummy PMOS switches (src) sits at out plus the drop of the conducting
switch. At 0.35 V that drop is about 0.23 V, so the switch runs in weak inversion with its source at
0.58 V and conducts only while its gate is below about 0.15 V. At 0.85 V it is a triode resistor
with a 10 mV drop. The NMOS switches behave the same way at the other end of the range. The gate
levels at which each switch turns on and off therefore move by several tenths of a volt over the
range, and with 30 to 40 ps gate edges the hand-over instants move by tens of picoseconds.

The PFD turns each dummy switch one inverter ahead of its main switch on both edges. At the start of
a pulse both switches are off for a moment, and at the end both are on. The two edges are handled
differently, so their shifts do not cancel. With the switch currents probed in a copy of the pump
(ff_wcs, zero phase error, two reference cycles, schematic), the up charge per pulse falls from
4.84 to 4.31 fC from 0.35 to 0.85 V and the down charge rises from 3.98 to 4.29 fC, a net change of
0.84 fC, or about 23 ps at the 36 µA gain near lock. The bench gives a lock point of -27.1 ps at
0.35 V and -0.5 ps at 0.85 V there.

How the charge depends on the order of the hand-over was measured on the pump alone, with each gate
driven through a kit inv_2 and inv_4 from a ramp and ib from a fixed 12.5 µA (hand deck, ff_wcs,
code 42, 200 ps pulses, schematic). When the hand-over has the same form at
both ends of the pulse, either both break before make or both make before break, the up and down
charges change by 0.15 fC or less over 0.35 to 0.85 V. When the two ends differ, as in the present
PFD, they change by 0.4 to 0.9 fC. In the PFD the form of the two ends also depends on the gate
delays of the corner, and on how well dum follows out. The driver schemes tried are listed under
pump_offset in the attempts records.

## Measured lock points

Pump testbench, signoff sim at each corner, schematic, with the present PFD and pump (code 42, and
code 17 at 0.6 V). The ff_wcs run used three reference cycles and a 20 ps largest step, the others
two cycles and 100 ps.

| Corner | 0.35 V (ps) | 0.6 V (ps) | 0.85 V (ps) | Code 17 (ps) | Gain ratio over vctrl | CPU (s) |
|---|---|---|---|---|---|---|
| fast | -0.36 | 1.84 | 3.33 | 4.41 | 1.92 to 2.36 | 885 |
| slow | 9.30 | 1.34 | -7.71 | 2.19 | 2.13 to 2.60 | 428 |
| slow_cold | 4.16 | 6.34 | 1.51 | 10.67 | 2.21 to 3.21 | 502 |
| fast_hot_low | 13.69 | 3.98 | 0.39 | 10.74 | 2.05 to 2.75 | 456 |
| ss_bcs | 19.29 | 11.75 | 3.14 | 11.14 | 3.77 to 5.20 | 530 |
| ff_wcs | -27.12 | -12.51 | -0.49 | -10.28 | 1.21 to 1.55 | 1,144 |

# pump_offset

Row: pump.offset_abs_ps of 3 or less at every corner, the largest distance of the lock point from
zero phase error over vctrl 0.35, 0.6 and 0.85 V at code 42 and at 0.6 V at code 17. Each attempt
below was run on the schematic with estimated wire loads.

## Attempt 1: dummy-side gates ahead on both sides

What was tried: upb had lagged up by about 55 ps through a kit buf_4, and dn and dnb had the same
order, so the two halves of the pump gained and lost charge in opposite directions. Every
dummy-side gate was made to switch one inverter ahead of its main-side gate.

Measured: net charge at zero phase error from 4.3 fC to -0.14 fC at typical, lock point 4.3 to
8.6 ps at typical, up to 14.9 ps at slow (first pump testbench, 4-bit pump at 50 uA).

Why it missed: the dn pulse still left the PFD 10 to 30 ps wider than up, because its main gate
passed one kit inverter more.

## Attempt 2: smaller steering switches

What was tried: the four steering switches halved, with an earlier and longer reset delay.

Measured: the offset at 0.35 V typical moved from -5.3 ps to +3.2 ps.

Why it missed: the switch charge can be traded against the width error at one voltage, but the
width error itself stayed.

## Attempt 3: balanced dn stage and switch width set for a flat charge

What was tried: the extra dn stage became an inverter of its own with a wide pmos (3.9 um against
0.74 um), set to null the net charge at typical; the steering switches went to 6.2 and 3.1 um,
where the net charge at typical hardly moves with the output voltage (7-bit pump, code 42).

Measured: typical 2.8, 2.0 and 1.5 ps at 0.35, 0.6 and 0.85 V (hand runs of the bench's charge
deck with two cycles, pmos at 3.5 um); slow 9.3, 1.3 and -7.7 ps and 2.2 ps at code 17 (pump
testbench at slow, final circuit).

Why it missed: at slow the net charge moves with the output voltage by about +1.7 fC/V against
+0.2 fC/V at typical, so a switch width that flattens it at one corner does not at another.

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

## Attempts 4 to 6: order of the switch hand-over

The lock point's movement over vctrl comes from the hand-over between the dummy and main switches
(see the note on the lock point against vctrl), so the next three attempts changed only the PFD's
switch drivers, with the present pump. Each was measured in a hand deck of the bench's charge deck
at zero phase error, two reference cycles, code 42, with the switch currents probed and a 2.25 pF
kit capacitor (the filter's C2) beside the 100 Ω hold, schematic. The figure is the net charge per
cycle at 0.35 and 0.85 V. At code 42 about 0.036 fC moves the lock point by 1 ps (gain near lock
36 µA at ff_wcs, pump bench), and a positive charge moves it to negative phase error. The present
PFD gives 0.96 and -0.15 fC at ff_wcs in the same deck.

| Corner | Attempt 4 | Attempt 5 | Attempt 6 |
|---|---|---|---|
| typ | -0.28, 0.51 | -0.06, 0.00 | |
| slow | -0.37, 0.82 | 0.08, 0.57 | |
| fast | | -0.18, -0.27 | |
| slow_cold | | -0.10, 0.65 | -0.22, 0.48 |
| fast_hot_low | -0.57, 0.94 | -0.28, -0.58 | |
| ss_bcs | -0.45, 0.91 | -0.29, -0.49 | -0.69, -0.16 |
| ff_wcs | -0.12, 0.27 | 0.03, 0.09 | -0.03, 0.24 |

### Attempt 4: dummy window around the main window

What was tried: each dummy switch turned off one inverter (inv_4) before its main switch turned on
and back on one inv_1 after the main switch turned off. Both windows came from nand2_2 gates on the
PFD's cut outputs and their delayed copies, so the two turn-off edges of each pair passed the same
driver cells and had equal slopes.

Why it missed: while both switches are off at the start of a pulse the source current charges src,
and that charge must reach out through the main switch before it turns off. At 0.35 V the PMOS
switch is in weak inversion, src settles with a time constant of about 60 ps, and at ff_wcs it was
still 9 mV above its idle level when the main switch turned off, so that charge went to the dummy
branch. The loss grows at the hot corners, where the gaps are longer.

### Attempt 5: main window around the dummy window, three stages of overlap

What was tried: a chain of kit inv_1 on each cut output, with the main window taken from the first
and fifth taps and the dummy window from the second and fourth (nand2_2 on the up side, nor2_2 on
the down side, then inv_4), so each dummy switch turned off three stages after its main switch
turned on and back on three stages before it turned off. The overlaps measured 101 to 112 ps at
ff_wcs, equal within 11 ps at the two ends.

Why it missed: at typ, fast and ff_wcs the charge stayed within 0.1 fC over vctrl. At slow and
slow_cold it rose by 0.5 to 0.75 fC towards 0.85 V, where dum sits 5 mV above out because the
amplifier's tail has no headroom at 1.14 V, and the current splits between the two switches by
their drops, about 10 mV at that end. At the hot corners a static -0.3 to -0.6 fC remains at both ends, whose
cause was not traced.

### Attempt 6: as attempt 5 with one stage of overlap

What was tried: the same construction with the dummy window one inv_1 stage inside the main window
at each end, to shorten the time in which dum's error acts.

Why it missed: the spread grew at ss_bcs and ff_wcs and was 0.7 fC at slow_cold, so a shorter
overlap does not help without a dum that follows out at the top of the range.

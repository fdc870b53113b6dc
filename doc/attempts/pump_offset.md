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

## Attempt 7: follower with complementary input pairs

What was tried: the amplifier that holds dum on out got an NMOS input pair beside its PMOS pair. The
NMOS pair (8/1 µm, a tail of six units mirrored from ib) turns its two currents up through PMOS
mirrors (4/2 µm) into the existing NMOS load, so both pairs move nbias with the same sign and the
NMOS pair takes over where the PMOS tail loses its headroom at 1.14 V. This follower was run with
the drive of attempt 5, with the drive of attempt 4, with a split order, and with today's drive. In
the split order both windows of a side come from taps of an inv_1 chain: the up side turns its dummy
off one stage before the main switch turns on and back on one stage before the main switch turns
off, and the down side keeps its main window over taps 2 to 4 around a dummy window over taps 5 to
3. With today's drive the balancing pmos of the dn stage (xbal_p) was widened from 3.9 to 4.5 and
then 5.2 µm to centre the typical lock points again.

Measured: at slow and ss_bcs the follower holds dum between 0.7 mV below and 1.4 mV above out from
0.3 to 0.9 V, where the PMOS pair alone left it 1.0 to 7.9 mV above at slow and 1.1 to 8.5 mV above
at ss_bcs, rising above 0.7 V (a hand copy of the bench's current deck with dum read before the
switches move, schematic, pump of commit b813c21 and of today). The hand decks below are those of
attempts 4 to 6 (net charge per cycle at zero phase error at 0.35, 0.6 and 0.85 V, in fC, schematic,
pump of commit b813c21). The split order is the PFD of commit b813c21 at typ, slow, fast and ss_bcs.
At the other three corners it had one more unloaded inv_1 at the end of the up chain, which moved no
figure at the first four by more than 0.05 fC.

| Corner | Attempt 5 drive | Attempt 4 drive | Split order |
|---|---|---|---|
| typ | -0.33, -0.56, -0.56 | -0.35, -0.17, 0.29 | 0.03, 0.16, 0.00 |
| slow | -0.30, -0.70, -0.66 | -0.47, -0.14, 0.34 | 0.16, 0.34, 0.25 |
| fast | -0.38, -0.53, -0.51 | -0.30, -0.19, 0.31 | -0.07, 0.05, -0.16 |
| slow_cold | -0.26, -0.54, -0.50 | -0.04, -0.24, 0.04 | 0.48, 0.22, 0.05 |
| fast_hot_low | -0.67, -1.25, -1.49 | -0.68, 0.06, 0.62 | -0.11, 0.49, 0.13 |
| ss_bcs | -0.69, -1.45, -1.94 | -0.54, -0.12, 0.42 | 1.17, 1.01, 0.96 |
| ff_wcs | -0.16, -0.25, -0.12 | -0.17, -0.14, 0.18 | -0.06, -0.01, -0.29 |

The pump bench (signoff sim, schematic) gave these lock points in ps at 0.35, 0.6 and 0.85 V and at
code 17, with the spread over vctrl and the gain near lock per ampere of Icp. Today's figures are
from commit 4bba6c3 at typ and 3acf3e4 at slow and fast, whose pump, PFD and bench are the same.
Today's ff_wcs figure is from commit 1e176d5, whose bench ran three reference cycles with a 20 ps
largest step, and ff_wcs, ss_bcs and fast_hot_low are from the crossings configuration.

| Circuit | Corner | Lock point (ps) | Code 17 (ps) | Spread (ps) | Gain | Pulse (ps) | Commit |
|---|---|---|---|---|---|---|---|
| today | typ | 2.03, 0.09, -1.18 | 2.62 | 3.21 | 2.02 to 2.47 | 157 | 4bba6c3 |
| today | slow | 9.30, 1.34, -7.71 | 2.19 | 17.01 | 2.13 to 2.60 | 210 | 3acf3e4 |
| today | fast | -0.36, 1.84, 3.33 | 4.41 | 3.69 | 1.92 to 2.36 | 120 | 3acf3e4 |
| split order | typ | -0.40, -4.42, 0.50 | 5.23 | 4.93 | 1.12 to 1.29 | 237 | b813c21 |
| split order | slow | -7.28, -11.44, -8.34 | 5.79 | 4.16 | 1.19 to 1.30 | 318 | b813c21 |
| split order | fast | 5.98, -0.27, 5.05 | 9.70 | 6.25 | 1.08 to 1.29 | 178 | b813c21 |
| today's drive | typ | 3.08, 1.12, 3.33 | 5.16 | 2.21 | 2.00 to 2.48 | 157 | f7edf82 |
| today's drive | slow | 11.15, 3.01, 3.03 | 6.46 | 8.13 | 2.11 to 2.55 | 210 | f7edf82 |
| today's drive | fast | 0.22, 2.54, 5.05 | 6.04 | 4.83 | 2.01 to 2.35 | 120 | f7edf82 |
| xbal_p 4.5 µm | typ | 2.75, -0.41, 1.35 | 3.93 | 3.16 | 2.03 to 2.49 | 151 | 0b469c8 |
| xbal_p 5.2 µm | typ | 2.31, -2.19, -0.95 | 2.41 | 4.50 | 2.07 to 2.50 | 144 | c116734 |
| xbal_p 5.2 µm | slow | 9.11, -1.79, -2.86 | 1.61 | 11.97 | 2.19 to 2.63 | 192 | c116734 |
| xbal_p 5.2 µm | fast | 0.12, 0.55, 1.95 | 5.14 | 1.83 | 1.97 to 2.37 | 111 | c116734 |
| today | ff_wcs | -27.12, -12.51, -0.49 | -10.28 | 26.63 | 1.21 to 1.55 | 166 | 1e176d5 |
| xbal_p 5.2 µm | ff_wcs | -23.35, -11.77, -0.97 | -4.73 | 22.38 | 1.31 to 1.59 | 158 | c116734 |
| today | ss_bcs | 19.29, 11.75, 3.14 | 11.14 | 16.16 | 3.77 to 5.20 | 168 | 3acf3e4 |
| xbal_p 5.2 µm | ss_bcs | 17.32, 7.92, 3.39 | 8.72 | 13.93 | 3.99 to 5.35 | 148 | c116734 |
| today | fast_hot_low | 13.69, 3.98, 0.39 | 10.74 | 13.30 | 2.05 to 2.75 | 123 | 3acf3e4 |
| xbal_p 5.2 µm | fast_hot_low | 13.22, 1.75, 0.50 | 11.61 | 12.71 | 2.12 to 2.82 | 110 | c116734 |

The pulse is the bench's reset_ps, the narrower of the up and dn gate pulses at vdd/2. The up and
down currents agreed within 0.03 to 0.08% with the new follower, against 0.16, 0.51 and 0.04% today
at typ, slow and fast.

Why it missed: with the attempt 5 drive the net charge is 0.1 to 1.9 fC negative at every corner and
moves by up to 1.25 fC over vctrl (ss_bcs). Set beside the hand decks of attempt 5, the charge moves
by 0.2 to 0.35 fC for each millivolt of dum above out, because both switches of a side conduct
between dum and out during the overlaps. The old follower's error, about 5 mV at 0.85 V at slow, had
been cancelling part of the drive's own slope, so a follower that tracks exposes it. With the
attempt 4 drive the charge rises by 0.1 to 1.3 fC over the range. The split order keeps the charge
within 0.35 fC over vctrl at typ, slow and fast, and its lock points spread 4 to 6 ps, but they sit
5 to 11 ps from zero and its gate pulses leave the PFD 60 to 110 ps wider (318 ps at slow against
the PFD's 250 ps). With today's drive and xbal_p at 5.2 µm the largest lock point improves a little
at typ and slow and the spread at slow falls from 17 to 12 ps, but code 17 at fast moves from 4.4 to
5.1 ps, the spread at typ grows from 3.2 to 4.5 ps and the pulse at typ falls to 144 ps. At ff_wcs
the lock point at 0.35 V moves only from -27.1 to -23.4 ps, still beyond the sampler trim's 21.2 ps
below its centre. At ss_bcs and fast_hot_low the lock points at 0.35 V stay at 17.3 and 13.2 ps.
None of the four is at least as good as today at typ, slow and fast, so the pump and PFD stay as
they were. The gain near lock still spreads 15 to 20% over vctrl with today's drive, and 8 to 16%
with the split order.

# jitter_dtc

Row: jitter.dtc_on_ps of 10 ps or less at the slow corner, Nint = 23, x = M/2+1, with the stretch
row at 7 ps. The jitter bench takes the loop gain from the PFD and pump gain and the oscillator gain
measured at vctrl 0.35, 0.6 and 0.85 V, and reports the worst of the three. Every figure below is a
noise-budget estimate on the schematic with estimated wire loads.

## Where the jitter comes from

The bench at the slow corner (`signoff sim signoff/gaitsynth.toml jitter --corner slow --at
nint=23`, commits e2063cb and b10814a, the same figures) gives 15.43 ps with the DTC on and 15.58 ps
in fallback, both at vctrl 0.85 V, where Kvco falls to 447 MHz/V and the PFD and pump gain to 72.2
uA, so the loop gain is 55% of its design value and the crossover 1.12 MHz.

| vctrl | Kvco (MHz/V) | PFD and pump gain (uA) | Loop gain | Crossover | DTC on | Fallback |
|---|---|---|---|---|---|---|
| 0.35 V | 581 | 83.8 | 83% | 1.61 MHz | 12.34 ps | 12.80 ps |
| 0.6 V | 636 | 84.0 | 91% | 1.76 MHz | 11.76 ps | 12.34 ps |
| 0.85 V | 447 | 72.2 | 55% | 1.12 MHz | 15.43 ps | 15.58 ps |

At 0.85 V the ring gives 11.90 ps and the bias cell's noise into the ring's reference 9.74 ps.
Everything else adds 1.3 ps in root sum of squares (pump 1.00, DTC 0.59, filter resistors 0.31 and
0.29, residue 0.30, PFD 0.21, div_out 0.11, divider 0.04, ref_buf 0.03).

## Which devices set the ring's noise

The bench's ring deck (setting 41, 2.95 GHz, 1.67 mA from vdd_osc at vctrl 0.6 V) was rerun by hand
with ngspice's per-device noise summary at 1 MHz and at 1 GHz at each of the 16 bias points, and
each device was weighted with the ring's impulse sensitivity as the noise budget weights the whole.
The devices add up to -78.5 dBc/Hz at 1 MHz, as the bench's -78.6.

| Devices (stage 3, counted for all three) | Share at 1 MHz | Kind |
|---|---|---|
| Triode PMOS loads xp_3p, xp_3n | 40.5% | white, folded over the cycle (their low-frequency current is 68% flicker but reaches 1 MHz only through the sensitivity's small mean) |
| Switching pair xq_3a, xq_3b | 38.7% | white (shot noise) |
| Tail xn_tail3 | 9.5% | white, while the pair is switched |
| Fixed load resistors xr_3p, xr_3n | 8.2% | thermal |
| Everything else | 3% | |

The sensitivity's mean at the bias points is under 0.01 of its rms, so flicker noise hardly reaches
the phase. The ring's noise at 1 MHz is white noise of its loads and switching pair. It can fall
with more current at the same swing, or with more swing at the same current.

## How the attempts were run

Each attempt changed a private copy of ring_vco.spice, which replaced the ring in a copy of the
cells that `signoff sim` had written for the slow corner. `benches/jitter.py` then ran by hand on
that copy with the same corner header, Nint = 23 and x = M/2+1. The ring's current is the mean
current from its vdd_osc supply over the last 3 ns of an 11 ns run at its setting and vctrl 0.6 V.
The present ring draws 1.67 mA this way at setting 41 (2.952 GHz).

The bench's bias figure multiplies the current noise into the ring's ibias pin by the ring's gain
from that current at DC, so it cannot credit a filter on the mirror gates. For the attempts with a
filter, the bias route was taken again by hand from the noise voltage at the filtered gate (ibias_f)
and the ring's frequency gain per volt there (2 uA added into ibias moves the gate and the
frequency). On the present ring the same method, at its ibias node, gives 9.95 ps against the
bench's 9.74 ps, because it also holds the noise of the ring's own reference diode.

| | Present ring | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| Ring current | 1.67 mA | 1.67 mA | 3.04 mA | 3.05 mA |
| Setting for 2.94 GHz at vctrl 0.6 V | 41, 2.952 GHz | 41, 2.952 GHz | 38, 2.935 GHz | 38, 2.936 GHz |
| Kvco at 0.35, 0.6, 0.85 V (MHz/V) | 581, 636, 447 | 581, 636, 447 | 579, 637, 448 | 578, 637, 448 |
| Ring at 1 MHz, free-running | -78.6 dBc/Hz | -78.6 dBc/Hz | -81.4 dBc/Hz | -81.4 dBc/Hz |
| Ring, at 0.85 V | 11.90 ps | 11.92 ps | 8.71 ps | 8.68 ps |
| Bias route, at 0.85 V | 9.74 ps | 7.67 ps (by hand) | 9.68 ps | 2.75 ps (by hand) |
| jitter_dtc (worst vctrl, 0.85 V) | 15.43 ps | 14.1 ps | 13.09 ps | 9.2 ps |

## Attempt 1: RC filter on the ring's reference mirror gates

What was tried: the bias cell's noise reaches every tail through the gate line of the ring's
reference diode (xn_ref). The gates of the coarse, bank, constant, swing-reference and swing-loop
mirrors were moved to a node behind 100 kohm of rppd (w = 0.5 um, l = 195 um) with a 40 x 40 um
cap_cmim to vss, a pole near 0.7 MHz. The reference diode stays on ibias.

Measured: the ring's own figures did not move (setting 41, 2.952 GHz, Kvco 636 MHz/V, -78.6 dBc/Hz).
The noise at the mirror gate fell from 42.3 to 27.9 nV/rtHz at 1 MHz, and the bias route from 9.95
to 7.67 ps at 0.85 V. Scaled to the bench's method (9.74/9.95) and put in place of the bench's bias
figure, that gives jitter_dtc of about 14.1 ps (the bench itself read 15.45 ps).

Why it missed: the pole is too high for noise that sits mostly near the loop's 1.1 MHz crossover,
and the 100 kohm resistor adds 47 nV/rtHz of its own below the pole. A pole a decade lower needs
about ten times the capacitance, and the ring itself still gives 11.9 ps.

## Attempt 2: twice the stage current at the same swing

What was tried: the stage current was doubled within the 4.0 mA budget with the swing and the
frequency kept: tails xn_tail1 to 3 and the replica tail at twice the width (224 um, so each tail
carries 9.4 times the reference), switching pairs at Nx = 4, load resistors at twice the width and
load PMOS at twice the width (48 um), the replica load likewise, and the fixed and bank capacitors
and bank switches at twice the area and width. The wire capacitors were left as they were.

Measured: 3.04 mA. The impulse sensitivity fell from 3812 to 1955 s/C, and the ring from -78.6 to
-81.4 dBc/Hz at 1 MHz and from 11.90 to 8.71 ps at 0.85 V. Kvco stayed at 579 to 637 MHz/V. The
fixed wire capacitance is now a smaller part of each node, so every setting runs about 5.5% faster
(setting 39 at 2.967 against 2.814 GHz), and 2.94 GHz moves from setting 41 to 38. The bias route is
unchanged at 9.68 ps, and jitter_dtc comes to 13.09 ps. The bench's first run of this ring read
-78.5 dBc/Hz, because its kicks bunched into part of the cycle on a ring that was still settling;
the figures above are from the kick run as corrected since (note Ring impulse sensitivity from
charge kicks, section Kick phases bunched on a slowly settling ring).

Why it missed: the ring improved by the expected 3 dB, but the bias route alone is 9.7 ps, so the
row cannot close from the ring's side without a quieter reference.

## Attempt 3: twice the stage current and a lower pole on the mirror gates

What was tried: attempt 2's ring, with the mirror gates of attempt 1 behind the same 100 kohm but on
a PMOS gate capacitor (sg13_lv_pmos, w = 40 um, l = 40 um, 4 fingers, source, drain and well on
vdd_osc, so about 1 V inverts it), about ten times attempt 1's capacitance for the same area.

Measured: the first run had the capacitor's drain and gate swapped, so the gate line saw only a
drain junction, the resistor's noise went through unfiltered (63 nV/rtHz at 1 MHz) and the bias
route rose to 14.8 ps. With the pins corrected, the gate line carries 9.7 nV/rtHz at 1 MHz. Most of
it is now the capacitor's own gate-current noise (8.3 nV/rtHz), then the resistor (3.7) and each of
the bias cell's amplifier devices (about 1.2). The bias route falls to 2.75 ps at 0.85 V (by hand,
as above). The bench on this ring read 13.03 ps with its unfiltered bias figure (9.62 ps), ring 8.68
ps at 0.85 V, 3.05 mA, setting 38 at 2.936 GHz, Kvco 578, 637 and 448 MHz/V. With the bias route
scaled to the bench's method (2.69 ps) in place of 9.62 ps, jitter_dtc comes to about 9.2 ps, inside
the 10 ps limit and above the 7 ps stretch.

Why it is not landed: it is a hand estimate, and the bench would have to take the bias noise behind
the filter to show it. The capacitor's gate leakage through 100 kohm moves the mirror gate by 2.5
mV, the filter's time constant is about 1.3 us at every start-up, and every setting runs about 5.5%
faster, so the vco bench's tables, the band search and the loop would all need rerunning on this
ring. The ring then gives 8.7 of the 9.2 ps, so the stretch needs the ring itself below about 6.5
ps, about 2.5 dB better than attempt 2.

## Attempt 4: twice the stage current, the frequency plan kept, and an RC filter of kit parts

What was tried: attempt 2's ring with the fixed capacitor grown to an 8.85 um square and the node
wire estimate raised from 8 to 12 fF, so that every node holds twice its old capacitance, and the
swing amplifier and its capacitor doubled for twice the load gates. The mirror gates of attempt 1
sit on ibias_f behind 400 kohm of rhigh with 24 pF of cap_cmim, a pole near 17 kHz. A switch
shorts the resistor from bias_en until a timer runs out, 3 to 10 us later depending on the corner.
The circuit and the start-up are described in the note Ring noise: twice the stage current and a
filtered mirror gate line.

Measured (hand runs, schematic): the slow corner's probes of the vco bench read 1.462 to 4.095 GHz
against 1.471 to 4.089 GHz before, and setting 0 at 0.35 V at fast 2.627 against 2.643 GHz. The
noise at ibias_f at slow is 1.46 nV/rtHz at 1 MHz (resistor 1.34, the bias cell's amplifier
devices about 0.23 each, the capacitors none), against 9.7 in attempt 3 and 42.2 at ibias.

Estimate (by hand, not a bench figure): scaled from attempt 3's 2.75 ps at 9.7 nV/rtHz, the bias
route is about 0.4 ps. With the ring at attempt 2's 8.7 ps (the stages are the same, the ring
deck was not rerun) and 1.3 ps from the rest, jitter_dtc would be about 8.8 ps at 0.85 V. The
jitter bench still multiplies the noise current into ibias by the ring's gain at DC, so it cannot
show the filter until it takes the noise at ibias_f.

The vco bench at slow first stopped on its settling check after a band step (bank 0, band 1 moved
0.214% within its record against 0.2%, at 0.85 V on commit cba5ff9 and at 0.35 V on commit
70a3ef1). The tail reference and then the coarse diode were doubled with the currents into them,
so that the bias lines settle as fast as before with the wider copies on them (note Ring noise:
twice the stage current and a filtered mirror gate line).

## The jitter bench on attempt 4

For this ring the jitter bench was changed to take the bias route from one .noise at ibias_f,
with the ring's gain per volt there from a 2 uA step into ibias, and to judge the row at the worst
of the vctrl window's thresholds (measured from vctrl_win at the corner) and Vmid, the range that
trim tracking holds in run. That bench needs ibias_f, so it left the project with the ring.
`signoff sim signoff/gaitsynth.toml jitter --corner slow` (the row's Nint = 23, x = M/2+1) on a
merge of the ring of commit 4bb08da, schematic with the extracted DTC, gave these estimates:

| vctrl | Kvco (MHz/V) | PFD and pump gain (uA) | Gain at ibias_f (MHz/mV) | DTC on | Fallback |
|---|---|---|---|---|---|
| 0.4615 V (lower threshold) | 645 | 84.8 | 3.80 | 6.92 ps | 7.92 ps |
| 0.6 V | 636 | 83.9 | 3.56 | 6.99 ps | 7.93 ps |
| 0.7645 V (upper threshold) | 500 | 74.2 | 3.43 | 8.09 ps | 8.47 ps |
| 0.35 V, after a search | 582 | 83.8 | 4.16 | 7.24 ps | 7.99 ps |
| 0.85 V, after a search | 447 | 72.0 | 3.41 | 8.58 ps | 8.85 ps |

The ring with the coarse diode doubled (commit e5d3754) passed the vco bench at every corner
(range 1.46 to 4.10 GHz at slow and 2.62 to 7.82 GHz at fast, overlap 4.00% at slow, ring current
3.84, 4.12 and 4.36 mA at slow, typ and fast), and the logic bench passed on curves taken from it
(661 checks, no failure). A clean CI run of commit 8f0b789, which held this ring and bench, gave
jitter_dtc 8.13 ps at the upper threshold (ring 8.01, pump 0.99, DTC 0.59, bias route 0.45 ps),
7.28 and 8.63 ps at 0.35 and 0.85 V, and 8.51 ps in fallback. The loop bench gave lock_typ
12.1 ps, no wrong cycle at typ and 14.43 mW at typ, and the model rows were met at every corner.

Why it is not landed: in that CI run the loop bench's first transient of the whole synthesizer at
fast (the 6 ns probe before the ten cycles) was still running after 50 minutes of CPU, where the
same probe at typ took about 2 minutes and the whole ten-cycle run at fast took 785 s on the
present ring. CI's time can't hold that, and the cause was not found before the run had to be
stopped. The ring's start-up switch and timer (a 10 um long pull-up, a 1.35 pF timer and a
long-channel inverter on vdd_osc) are new slow nodes in that deck and the first thing to check.
The row stays at 15.43 ps with the present ring. The ring of this attempt is circuits/ring_vco.spice
at commit e5d3754, and its jitter bench benches/jitter.py at commit 6553355.

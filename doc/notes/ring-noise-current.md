# Ring noise: twice the stage current and a filtered mirror gate line

The ring's noise at 1 MHz is white noise of its triode PMOS loads and switching pairs, and the bias
cell's noise reaches every tail through the gate line of the ring's reference mirrors. Both were
cut in a version of ring_vco that is not in the netlist, because the loop bench's whole-synthesizer
transient at fast ran for over 50 minutes of CPU on it (attempt 4 of the jitter row's record). The
figures below are from that version.

## Stage current

Every stage runs at twice the current with the same swing. The tails (224u), the tail reference
and the currents into it (see the section on settling), the replica tail, the pairs (Nx = 4, including the replica), the load
resistors and load PMOS with their replica, the bank capacitors and their switches were all doubled.
The wire on each ring node was raised from 8 to 12 fF for the longer runs along the wider devices,
and the fixed capacitor (8.85 um square) was sized so that the node holds twice its old
capacitance. Without that, every setting ran about 5.5% faster.

The swing amplifier and its dominant-pole capacitor were doubled as well. With twice the load
gates on vbp and the old amplifier, the ring settled so slowly after its kick that the vco bench
stopped on its settling check (bank 0, band 0 at 0.35 V moved 0.234% within the record at typ and
0.261% at slow, against 0.2%). A hand run of that band at typ read 0.224% with the old amplifier,
0.070% with the doubled one and 0.011% on the ring before the change.

Hand runs of single settings (the vco bench's deck, hand-written corner headers, schematic):

| Setting | Corner | Before | After |
|---|---|---|---|---|
| 0 at 0.35 V | fast | 2.643 GHz, 1.69 mA | 2.627 GHz, 3.00 mA |
| 0 at 0.35 V | typ | 1.892 GHz, 1.42 mA | 1.878 GHz, 2.56 mA |
| 63 at 0.85 V | fast | 7.797 GHz, 2.75 mA | 8.013 GHz, 4.99 mA (before the last capacitor trim) |
| 63 at 0.85 V | slow | 4.080 GHz, 1.97 mA | 4.177 GHz, 3.58 mA (before the last capacitor trim) |

The supply current of the ring at its top setting at fast exceeds 4.0 mA. That setting (about 8
GHz) lies far above the output range and is never chosen by the band search.

## Mirror gate filter

The gates of the coarse, bank, constant, swing-reference, follower and amplifier mirrors sit on
ibias_f, behind 400 kohm of rhigh (0.5u by 135u) with 24 pF of cap_cmim (four 63 um squares) to
vss, a pole near 17 kHz. The reference diode xn_ref stays on ibias. The resistor carries no dc
current, so it adds no excess noise, and the MIM capacitor has no gate current. The gate leakage of
the mirrors moves ibias_f by 9 uV at slow.

Noise at ibias_f by .noise at slow (bias cell and ring at setting 38, vctrl 0.6 V, hand run on the ring of
commit 4bb08da, whose mirror gate line is that of the later commits, schematic):

| Source | At 1 MHz |
|---|---|
| Filter resistor xr_filt | 1.34 nV/rtHz |
| Bias cell amplifier and unit source (xp_b, xn_in1, xn_in2, xp_ld1, xp_ld2) | 0.23 nV/rtHz each |
| Filter capacitors | none |
| Total | 1.46 nV/rtHz |

At ibias itself the same run gives 42.2 nV/rtHz at 1 MHz. Attempt 3 of the jitter row reached
9.7 nV/rtHz with a MOS gate capacitor, most of it that capacitor's gate current.

## Start-up

The filter's time constant of 9.6 us is longer than the bias wait of 256 reference cycles, so an
NMOS switch (xn_fsw) shorts the resistor at start-up. A timer capacitor (xc_tmr) is charged by a
small copy of the constant current (xp_tmr) once the bias is up, and an inverter opens the switch
when it crosses. A pull-up held low by ibias (xp_npu, xn_npd) discharges the timer while the bias
is off, so every enable starts a new timing. The band search counts with the switch closed, when
the ring sees ibias directly and the noise does not matter. The switch opens after the bias cell
has settled, so ibias_f keeps the settled value.

The timer first ran out 0.3 us (fast) to 0.55 us (slow) after bias_en. The bias cell then still
overshot (ib_vco peaks at 0.60 V at slow and 0.65 V at fast before settling to 0.43 and 0.40 V), and
ibias_f kept 20 to 80 mV of that overshoot for several microseconds. The timer's PMOS was made
long (0.3u by 8u).

Transients from bias_en (bias cell and ring at setting 38, vctrl 0.6 V, ibias_f and the timer
starting at zero, hand runs on the ring of commit 4bb08da, schematic):

| | slow | fast |
|---|---|---|
| ibias_f against ibias at 2.05 us | 1.3 uV | 0.3 uV |
| ibias_f against its final value at 2.05 us | 0.04 mV | 0.06 mV |
| Switch opens | after 6 us (timer at 0.45 V at 6 us, about 9.5 us by its slope) | 3.2 us |
| Step of ibias_f as the switch opens | not reached in the run | -0.06 mV |

A millivolt at ibias_f moves the ring by about 0.16%, a fifth of the smallest band step at slow, so
the line is settled to about 1% of a band step when the band search starts, and the step at the
opening is about 0.01% of the frequency, which the loop takes up. The timer spreads from about 3 to
10 us over the corners, since its long PMOS runs near threshold. At slow the switch opens after the
loop has closed.

## Vco bench

`signoff sim signoff/gaitsynth.toml vco` at typ and fast on commit cba5ff9, and at typ and fast on
commit 70a3ef1 with the doubled tail reference (schematic, estimated wire loads; the start-up timer changed
in between, which leaves the operating point the same):

| Figure | typ, cba5ff9 | fast, cba5ff9 | fast, 70a3ef1 | typ, 70a3ef1 |
|---|---|---|---|---|
| fmin_ghz | 1.878 | 2.628 | 2.619 | 1.872 |
| fmax_ghz | 5.595 | 7.848 | 7.830 | 5.583 |
| overlap_min_pct | 8.04 | 13.21 | 13.16 | 8.12 |
| kvco_loop_mhz_per_v | 872 (setting 35) | 1101 (setting 13) | 1096 (setting 13) | 867 (setting 35) |
| drift_pct | -4.79 | -6.93 | -6.77 | -4.61 |
| coarse_step_pct | 5.06 | 2.48 | 2.42 | 4.97 |
| fine_margin_pct | -2.28 | -1.48 | -1.29 | -2.08 |
| track_step_min_pct, max | 0.92, 1.07 | 1.19, 1.25 | 1.15, 1.18 | 0.91, 0.95 |
| win_lo_v, win_hi_v | 0.451, 0.749 | 0.444, 0.737 | 0.444, 0.737 | 0.451, 0.749 |
| ring_ma | 3.90 | 4.12 | 4.27 | 4.05 |
| buf_ma | 1.009 | 1.151 | 1.151 | 1.009 |
| cpu_s | 2278 | 1287 | 1416 | 2433 |

Before the change the fine margin was -2.23% at typ and -1.04% at fast, and the drift -4.59% and
-6.76% (typ on commit d7dd605, fast on commit 7666b92), so the margin lost 0.05 and 0.44 points on commit cba5ff9, and gained 0.15 points at typ and lost 0.25 at fast on 70a3ef1.
The range figures in the oscillator note (1.880 to 5.569 GHz at typ, 2.604 to 7.767 GHz at fast)
moved by under 1.1%.

At fast the ring draws 3.05 mA at setting 0 (2.63 GHz), 3.76 mA at the loop setting (3.57 GHz)
and 4.10 mA at 3.78 GHz and 125 C. The bench's probes of the upper banks, far above the output
range, reach 5.04 mA at 7.85 GHz.

## Settling in the vco bench at slow

The vco bench at slow (`signoff sim signoff/gaitsynth.toml vco --corner slow`, commit cba5ff9)
stopped on its settling check: bank 0, band 1 at 0.85 V moved 0.214% within its record, against
0.2%. Its probes (one band held for the whole run) moved more the lower the current of the bank:
0.158% in band 0 of bank 0 at 0.35 V, 0.068% in bank 4 and 0.026% in band 7 of bank 7 at 0.85 V.
The tail reference diode xn_tref (24u) had not been doubled, while the gates on ntail (the three
tails, the replica tail and xn_tsense) grew from about 190 to 370 um2, so the ntail line's pole
fell to about half and a band step settled about half as fast within the bench's 6 ns.

Fix: xn_tref is doubled with the current into it (the coarse copy xp_coarsec, the fine pair and its
source resistors, and xn_tsense, so the trim units keep their share), and each tail again carries
4.7 times the reference. A hand run of the bench's deck for bank 0, bands 0 to 2 at 0.85 V at slow
read 0.091, 0.210 and 0.095% within the records before the fix and 0.012, 0.135 and 0.000% after,
at 0.35% lower frequency and 0.09 mA more current.

The vco bench at slow on the fix (commit 70a3ef1) passed bank 0 at 0.85 V but stopped at 0.35 V:
band 1 of bank 0 moved 0.214% within its record. Its probes, which hold one band from the start,
now move 0.011% (band 0 of bank 0 at 0.35 V) or less. What is left is the settling after a band
step, which enters through the coarse line pcoarse. That line now carries xp_coarsec and xp_finep
at twice their width on the same diode xp_coarse, about 1.5 times the gate width before.

## Coarse line

The coarse diode xp_coarse (80u) was doubled with every current into it: xn_base (95 uA), the bank
units (7, 14 and 28 uA) and the band units. pcoarse then sits at the same voltage, so xp_coarsec,
xp_finep and xp_bcopy keep their currents and the frequency plan stays as it was. xp_bcopy now
carries a twentieth of the coarse current and the band units take a quarter, a half and all of
xn_bref's current, so the band current is unchanged. The diode's transconductance doubled while the
gate width on pcoarse grew from 135 to 175 um, which raises the line's pole by about 1.5 times. The
ring draws the extra coarse current, about 0.05 mA.

Hand runs of the bench's deck for bank 0 at slow (record 6.24 ns as in the bench, schematic) give
the move of each band within its record:

| Band | 0.35 V, commit 70a3ef1 | 0.35 V, commit e5d3754 | 0.85 V, commit e5d3754 |
|---|---|---|---|
| 0 | 0.023% | 0.022% | 0.005% |
| 1 | 0.216% | 0.129% | 0.061% |
| 2 | 0.056% | 0.029% | 0.019% |
| 3 | not run | 0.070% | 0.034% |
| 4 | not run | 0.132% | 0.137% |
| 5 | not run | 0.070% | 0.003% |
| 6 | not run | 0.034% | 0.065% |
| 7 | not run | 0.012% | 0.025% |

The frequencies moved by 0.07% or less (band 1 at 0.35 V from 1.4719 to 1.4729 GHz).

`signoff sim signoff/gaitsynth.toml vco` at each corner on commit e5d3754 (schematic, estimated
wire loads) met range_low, range_high and band_overlap everywhere. fine_margin was missed at every
corner, as before:

| Figure | slow | typ | fast |
|---|---|---|---|
| fmin_ghz | 1.456 | 1.872 | 2.619 |
| fmax_ghz | 4.102 | 5.597 | 7.821 |
| overlap_min_pct | 4.00 | 8.22 | 13.01 |
| kvco_loop_mhz_per_v | 596 (setting 55) | 868 (setting 35) | 1097 (setting 14) |
| drift_pct | -2.72 | -4.52 | -6.99 |
| coarse_step_pct | 5.13 | 3.79 | 2.55 |
| fine_margin_pct | -2.29 | -1.38 | -1.57 |
| track_step_min_pct, max | 0.72, 0.73 | 0.91, 0.95 | 1.14, 1.17 |
| win_lo_v, win_hi_v | 0.461, 0.764 | 0.451, 0.749 | 0.444, 0.737 |
| ring_ma | 3.84 | 4.12 | 4.36 |
| buf_ma | 0.900 | 1.009 | 1.151 |
| cpu_s | 1766 | 2289 | 1120 |

Against commit 70a3ef1 the fine margin gained 0.70 points at typ and lost 0.28 at fast, and the
loop setting at fast moved from 13 to 14. The range moved by under 0.3%.

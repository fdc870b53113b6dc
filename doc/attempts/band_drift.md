# band_drift

A fixed setting must hold its frequency within 3% from -40 to 125 C at every corner. The first ring drifted -9.9% (typ), -11.2% (slow) and -10.9% (fast). All runs below are single-band runs of the new ring at 0.6 V (schematic, estimated wire loads, hand decks of the vco testbench).

| Attempt | Change | Measured drift | Why it missed |
|---|---|---|---|
| 1 | new ring with the capacitor bank, swing reference 17 kohm of rppd | -8.3% at typ, setting 24 | rppd's +170 ppm/K adds to the ring's own slowing |
| 2 | a fifth of the swing reference in rhigh (-2300 ppm/K) | -2.2% at typ, setting 24 | the frequency follows the swing reference's coefficient with a sensitivity of about 0.76, so a fifth was too little |
| 3 | 4.6 kohm of the 17.2 kohm in rhigh | +0.1% at typ (setting 24), -0.45% at slow (setting 48), -6.5% at fast (setting 16) | met at typ and slow. At fast the ring slows more with temperature than the swing reference can follow, though the replica loop stays in range (vbp 0.97 to 0.98 V, replica 7 and 16 mV from its reference at -40 and 125 C) |

The runs of attempt 3 had the fine pair at 2u with 13 kohm source resistors. The netlist now has 4u with 9 kohm, and the vco bench reports the drift of that version. The fast corner's cause is not yet known. Its setting runs at 3.65 GHz, where the bipolars' transit time is a larger share of the stage delay than at typical (2.9 GHz), and its tail reference sits in weak inversion at 125 C (0.25 V on xn_tref). A reference whose coefficient depends on the tail current density, or a smaller rhigh share with a PTAT part in the coarse current, are the next candidates.

The vco bench on the present netlist (fine pair 4u with 9 kohm, `signoff sim` vco at each corner)
reads a worst drift of -5.3% at typ (setting 36), -2.7% at slow (setting 55) and -7.1% at fast
(setting 15) over the settings nearest 2.8, 3.5625 and 3.6 GHz. So the wider fine pair undid much
of attempt 3 at typ, and the row is missed at typ and fast.

With the band current in proportion to the coarse current and bank bits 1 and 2 at 4.2u and 5.9u,
the bench reads the drift from its tables at -40 and 125 C: -4.53% at typ (setting 34, -4.77% at
setting 35), -2.07% at slow (setting 55, +2.88% at setting 38) and -6.64% at fast (setting 14, -2.69% at setting 0) (vco bench,
`signoff sim` at typ and slow on commit 401cdbe and at fast on commit 4d67d89, schematic). The row
is still missed at typ and fast. At the crossings it reads -3.96% at ss_bcs (setting 34)
and -5.68% at ff_wcs (setting 35) on commit 4d67d89.

Attempt 4 leaves the drift of a fixed setting as it is and lets the loop follow it. The ring has a
4-bit trim of about 1% a step (codes 0 to 15, reset code 8), and a window comparator on vctrl
asks the logic for one step whenever vctrl leaves 0.45 to 0.75 V. At code 8 the vco bench on
commit 468681e (`signoff sim` at typ, schematic) reads a drift of -4.59% (setting 34, -4.82% at
setting 35), so the row as measured at a fixed code is still missed at typ. The trim spans -7.4% to
+7.0% around code 8 at typ, which covers the drift of every corner measured so far with the fine
range to spare, provided the logic steps it in closed loop.

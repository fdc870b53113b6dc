# band_overlap

Adjacent coarse settings must overlap by 3% or more over the fine range (vctrl 0.35 to 0.85 V) at
every corner. The slow corner (ss, 1.14 V and 1.425 V, 125 C, wcs passives) and the crossing
ss_bcs missed it with attempt 3, and attempt 4 meets it. Every figure is schematic with estimated
wire loads.

| Attempt | Change | Measured | Why it missed, or what met it |
|---|---|---|---|
| 1 | eight tail-current bands, no capacitor bank (first loop) | 1.45% at slow (vco bench, CI run of the first loop) | rppd and cap_cmim move the ring by 0.76 to 1.34 of typical, more than eight bands of one fine range cover |
| 2 | 3-bit cap_cmim bank on every ring node, bank current 5 uA a unit, fine current a tenth of the coarse current | gaps between banks: a bank step of 16.2% against 6.7% of band span plus 6.7% of fine range (hand runs) | the bank step was larger than all the bands of one bank and the fine range together |
| 3 | bank current 3.5 uA a unit, fine current a quarter through a degenerated pair of 4 um and 9 kohm (the ring until attempt 4) | 2.19% between settings 47 and 48 and 2.79% between 55 and 56 at slow; 5.83% at fast (vco bench, `signoff sim` at slow; bench code at fast) | the bank steps are uneven, 5.0 to 7.9% at slow, largest at the carries from bank 3 to 4 and from 5 to 6, while the fine range at slow spans about 9.6% |
| 4 | band units mirror a tenth of the coarse current (xp_bcopy into xn_bref, 2.16u), bank bits 1 and 2 at 4.2u and 5.9u squares | met: 4.07% at slow (settings 47 and 48), 7.60% at typ (31 and 32), 13.17% at fast (22 and 23); 4.20% at ss_bcs and 11.91% at ff_wcs (vco bench, `signoff sim` at each corner, schematic, commits 401cdbe at typ and slow, 4d67d89 at fast and the crossings) | the band span now follows the coarse current, so the upper banks keep the span that the carries need |


The fault of attempt 3 was the band span rather than the bank step alone. With band units from
ibias, each bank had the same 4.8 uA of band current, so the eight bands spanned 9% of frequency in
bank 0 and about 5% in banks 6 and 7, while the fine range stays near 9.6% at slow. In attempt 4
the band current follows the coarse current, and the bands span 8.6% in bank 0 and 6.3% in bank 7
at slow (0.85 V). Bits 1 and 2 below twice and four times bit 0 take about 1.5 points off the
carries into banks 2, 4 and 6. A reference of 1.84u, which gave 4.7% at slow in hand runs, put
setting 8 below setting 7 at fast, as described in the note on band current and the order of the
coarse settings. At 2.16u the smallest rise from one setting to the next is 0.80% at slow (settings
60 and 61 at 0.85 V).

Attempt 4 leaves the gain and the ring current nearly where they were: kvco_loop_mhz_per_v
575 at slow, 870 at typ and 1101 at fast (580, 860 and 1080 before), and ring_ma 1.93 at slow
and 2.08 at typ (2.04 at typ before).

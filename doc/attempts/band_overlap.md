# band_overlap

Adjacent coarse settings must overlap by 3% or more over the fine range (vctrl 0.35 to 0.85 V) at
every corner. The slow corner (ss, 1.14 V and 1.425 V, 125 C, wcs passives) is the one that
misses. Every figure is schematic with estimated wire loads.

| Attempt | Change | Measured | Why it missed |
|---|---|---|---|
| 1 | eight tail-current bands, no capacitor bank (first loop) | 1.45% at slow (vco bench, CI run of the first loop) | rppd and cap_cmim move the ring by 0.76 to 1.34 of typical, more than eight bands of one fine range cover |
| 2 | 3-bit cap_cmim bank on every ring node, bank current 5 uA a unit, fine current a tenth of the coarse current | gaps between banks: a bank step of 16.2% against 6.7% of band span plus 6.7% of fine range (hand runs) | the bank step was larger than all the bands of one bank and the fine range together |
| 3 | bank current 3.5 uA a unit, fine current a quarter through a degenerated pair of 4 um and 9 kohm (the present ring) | 2.19% between settings 47 and 48 and 2.79% between 55 and 56 at slow; 5.83% at fast (vco bench, `signoff sim` at slow; bench code at fast) | the bank steps are uneven, 5.0 to 7.9% at slow, largest at the carries from bank 3 to 4 and from 5 to 6, while the fine range at slow spans about 9.6% |

A fourth capacitor size between the bank bits, or a slightly smaller bit 2, would even the bank
steps out; a wider fine range at slow would cost Kvco at fast, which is already 1.0 to 1.15 GHz/V.

# Band current and the order of the coarse settings

With the band units mirrored from ibias, every bank had the same 4.8 uA of band current, which is 10% of the coarse current in bank 0 and under 7% in bank 7. The bands of the upper banks then spanned about 5% against 9% in bank 0, while the fine range stayed near 9.6% at slow, so the carries into banks 4, 6 and 7 overlapped by only 3.2%, 2.2% and 2.8%.

The band units now mirror a tenth of the coarse current (xp_bcopy into xn_bref). The first sizing of the reference (1.84u) raised the smallest overlap at slow to 4.7%, but its band span in bank 0 grew past the step to bank 1 at fast: setting 8 ran at 3.445 GHz at 0.85 V against 3.453 GHz for setting 7, so the frequency no longer rose with the setting, which the band search's bisection needs. A reference of 2.16u (band 7 adds about 9% at bank 0) leaves setting 8 1.8% above setting 7 at fast and 2.7% at typical.

The smaller band span cost about 1.3 points of overlap at the carry into bank 6, so bank bits 1 and 2 were made a little smaller than twice and four times bit 0 (4.2u and 5.9u squares). This shortens the carries into banks 2, 4 and 6, which set the overlap at slow and ss_bcs. All figures are single-setting hand runs of the vco testbench (schematic, estimated wire loads).

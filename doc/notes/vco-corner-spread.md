# Band plan against corner spread

The ring's frequency scales as the tail current over the node capacitance and the swing. The tail current comes from the bias cell, which is set by rppd, and the swing reference uses rppd too, so the frequency follows 1/(R C) of rppd and cap_cmim (each +-10% at the wcs and bcs corners). The bipolar speed and the temperature add to that. The eight bands step the tail current from 4 to 11 units, which gives 2.3:1 at typical.

## Measured spread

The vco testbench gives, at the corners of the specification (schematic with estimated wire loads):

| Corner | Band 0 at 0.35 V (GHz) | Band 7 at 0.85 V (GHz) | Gain (MHz/V) | Smallest overlap | Band widths |
|---|---|---|---|---|---|
| slow (ss, wcs, 1.425 V, 125 C) | 1.787 | 3.889 | 534 to 711 | 1.45% | 7.1 to 16.2% |
| typ | 2.345 | 5.394 | 1080 to 1433 | 5.24% | 10.5 to 23.6% |
| fast (ff, bcs, 1.575 V, -40 C) | 3.143 | 7.500 | 1808 to 2398 | 7.90% | 12.8 to 28.7% |

Against typical, the slow corner runs at 0.762 (band 0) to 0.721 (band 7) and the fast corner at 1.340 to 1.390. Two rows fail: the fast corner's lowest frequency is 3.143 GHz against 2.8 GHz, and the slow corner's overlap is 1.45% against 3%. The slow corner's gain is half of typical while its band steps stay at 6 to 14% of frequency, so its bands barely overlap.

## What would cover 2.8 to 3.6 GHz

Moving every band down by one factor does not work. The fast corner needs a factor of 1.155 to reach 2.72 GHz (2.8 GHz less the 3% overlap), and the slow corner's top would then fall from 3.889 to 3.36 GHz. The coarse range must grow to about 2.65:1 at typical, with the top band unchanged.

Lower band currents cannot give this. Under the fixed 830 ohm rppd load a smaller tail current lowers the swing and the stage gain, and the ring stops (vco-load-clamp). A switched capacitor bank lowers the frequency at the same current, swing and gain. Its step is a ratio of capacitances, and the bank and the 150 fF load capacitors are both cap_cmim, so the step is the same fraction at every corner, whatever rppd and cap_cmim do.

The bank below was checked against the measured band ends of the three corners, taking each bank setting as a division of the band's frequencies by 1 + 0.025 n:

| Item | Value |
|---|---|
| bank | three bits, binary weighted, n = 0 to 7 units |
| unit | 2.5% of the node capacitance, about 5 fF on an estimated 200 fF a node |
| switch | NMOS to vss under each unit, so Ron x C stays under 10 ps |
| controls | three more bits on ring_vco (a new port), 64 settings for the band search |
| fast corner, band 0 at 0.35 V, n = 7 | 3.143 / 1.175 = 2.674 GHz |
| slow corner, band 7 at 0.85 V, n = 0 | 3.889 GHz, less the off switches' drain capacitance |
| smallest overlap, slow / typ / fast | 4.75% / 8.41% / 10.93% |

This plan put the bank between the current bands. The coarse setting is s = 8 bank + band, so the bank must be the large step instead, and the bands must fill the space between two bank settings. The ring as built is described in the note on the ring oscillator and buffer.

## Coarse settings as built

Three sizings of the bank were run before the bench, as single-band runs at the ends of the range (schematic, estimated wire loads):

| Sizing | Fast, setting 0 at 0.35 V | Slow, setting 56 at 0.85 V | Typical bank step, band 0 at 0.35 V | Typical fine range, setting 0, 0.35 to 0.85 V |
|---|---|---|---|---|
| bank current 5 uA a unit, fine current a tenth of the coarse current | 2.726 GHz | 4.050 GHz (setting 63: 4.171) | 16.2% | 6.7% |
| bank current 3.5 uA a unit, fine current a fifth | 2.654 GHz | 3.635 GHz | 13.9% | 7.4% |
| as the second, fine current a quarter with 13 kohm source resistors and own wells | 2.595 GHz | 3.732 GHz | | 13.2% |

In the first sizing the bank step of 16.2% was more than the span of the bands (6.7%) and the fine range (6.7%) together, so adjacent banks left a gap. In the second the fine range stayed at 7.4% against the 9 to 10% that the fine margin needs, though the fine current had doubled. The pair shared one well and had 26 kohm in its sources, which by hand estimate puts its common source near 1.45 V at 0.85 V, more than the fine current source leaves. Own wells and 13 kohm gave 13.2%.

At the slow corner the third sizing still had too little fine range in its upper banks, where the fine current is largest: setting 48 gave 3.181, 3.286 and 3.348 GHz at 0.35, 0.6 and 0.85 V, halves of 3.2% and 1.9% against about 3.7% needed. A fourth sizing with a 4u/0.5u pair and 9 kohm source resistors gave 3.146, 3.310 and 3.448 GHz (halves of 5.0% and 4.2%), and 1.832, 2.000 and 2.166 GHz at setting 0 at typical. The fourth sizing is the one in the netlist.

## Temperature drift of the first ring

The loop band was held at vctrl 0.6 V from -40 to 125 C at each corner's process and supply. The table compares the fine range (vctrl 0.35 to 0.85 V) with the larger step to a neighbouring band plus the drift.

| Corner | Loop band | Drift | Fine range | Band step | Margin |
|---|---|---|---|---|---|
| slow | 6 | -11.16% | 7.91% | 6.84% | -10.09% |
| typ | 2 | -9.92% | 20.69% | 11.56% | -0.79% |
| fast | 0 | -10.92% | 29.18% | 15.80% | +2.45% |

Only the fast corner covers the band step plus the drift. With the bank above the coarse step falls to about 3%, which still leaves the slow corner about 6% short, because its fine range is only 7.9%. A band held over the full temperature range at the slow corner needs a fine range of at least 14%, or the loop must choose the band again as the temperature moves.

The swing reference of the new ring cancels most of this drift, as described in the note on drift of a fixed setting.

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

The bank settings fall between the current bands, so the coarse step shrinks to about the bank unit. That is what lifts the slow corner's overlap, because its bands are only 7 to 16% wide. A bank of three 5% steps reaches 2.72 GHz at the fast corner but leaves the slow overlap at 2.1%. The 200 fF node capacitance is an estimate (150 fF cap_cmim, 8 fF of wire, the bipolar and PMOS drains), and the off switches add an estimated 2 to 4% to it, so the unit must be set from a run of the ring with the bank in place.

## Temperature drift

The loop band was held at vctrl 0.6 V from -40 to 125 C at each corner's process and supply. The table compares the fine range (vctrl 0.35 to 0.85 V) with the larger step to a neighbouring band plus the drift.

| Corner | Loop band | Drift | Fine range | Band step | Margin |
|---|---|---|---|---|---|
| slow | 6 | -11.16% | 7.91% | 6.84% | -10.09% |
| typ | 2 | -9.92% | 20.69% | 11.56% | -0.79% |
| fast | 0 | -10.92% | 29.18% | 15.80% | +2.45% |

Only the fast corner covers the band step plus the drift. With the bank above the coarse step falls to about 3%, which still leaves the slow corner about 6% short, because its fine range is only 7.9%. A band held over the full temperature range at the slow corner needs a fine range of at least 14%, or the loop must choose the band again as the temperature moves.

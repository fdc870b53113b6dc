# Drift of a fixed setting with temperature

With every reference in rppd, the ring's frequency follows 1/(R C) of the swing resistor and the node capacitance, because the tail current and the swing reference both come from ibias and cancel. At a fixed code the first ring then ran 10 to 11% slower at 125 C than at -40 C. Of that, rppd's own +170 ppm/K gave about 2.8%. The rest belongs to the ring itself (bipolar transit time and the load's junction capacitance), and a setting chosen cold could not hold the loop hot.

The swing reference is now 12.6 kohm of rppd in series with 4.6 kohm of rhigh. The rhigh part, at -2300 ppm/K, lowers the swing reference by about 6% from -40 to 125 C, and the load resistance that the replica loop sets falls with it. The frequency rises by about as much as the ring loses.

| Swing reference | Setting 24 at 0.6 V, -40 C | 125 C | Drift |
|---|---|---|---|
| 17 kohm rppd | 3.243 GHz | 2.985 GHz | -8.3% |
| 13.8 kohm rppd, 3.4 kohm rhigh | 2.912 GHz | 2.850 GHz | -2.2% |
| 12.6 kohm rppd, 4.6 kohm rhigh | 2.902 GHz | 2.904 GHz | +0.1% |

These were single-band runs at the typical process and supply (schematic, estimated wire loads). The first row is an earlier sizing of the new ring, with larger bank currents and half the fine current. The sensitivity of the frequency to the reference's coefficient is about 0.76, so the rhigh share was raised in two steps.

rhigh spreads more than rppd (1020 to 1700 ohm a square against 234 to 286), so a quarter of rhigh widens the corner spread by about 3% each way. The lowest setting at the fast corner and the highest at the slow corner were rechecked with it in place.

At the other corners the same reference gives -0.45% at slow (setting 48, 3.29 GHz) and -6.5% at fast (setting 16, 3.65 GHz). The fast corner still misses, and its attempts are kept in the band_drift record.

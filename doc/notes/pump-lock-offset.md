# Static phase offset

The pump's static currents match within 0.5% over 0.35 to 0.85 V at the typical and fast corners, but the zero of the net charge per cycle sits 2 to 15 ps away from zero phase error, always with ref leading. That is above the 3 ps budget.

| Corner | 0.35 V (ps) | 0.6 V (ps) | 0.85 V (ps) |
|---|---|---|---|
| typ | 4.3 | 8.6 | 5.0 |
| slow | 10.5 | 14.9 | 6.2 |
| fast | 2.0 | 6.3 | 6.2 |

The slow values at 0.35 and 0.6 V lie outside the ±10 ps points of the testbench and were extrapolated from the two outer points, so the bench itself stops there. The main cause is that the dn pulse leaves the PFD 10 to 30 ps wider than the up pulse at zero phase error, because the dn side has two more inverters with unequal rise and fall delays. The steering switches add a net charge each cycle from their channel charge and gate coupling, which depends on the output voltage.

Halving the four steering switches moved the offset at 0.35 V typical from -5.3 ps to +3.2 ps (with an earlier, longer reset delay), so the switch charge can be balanced against the width error. The planned fix is equal driver chains for up and dn, then a switch size that nulls the remaining charge at 0.6 V, checked at 0.35 and 0.85 V at every corner.

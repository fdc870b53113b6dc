# Static phase offset

The lock point is the phase error at which the net pump charge per reference cycle is zero. The
first PFD put it 4 to 15 ps from zero phase error, always with ref leading, above the 3 ps budget.

## Cause

The dn pulse left the PFD 10 to 30 ps wider than the up pulse at zero phase error. The main dn
gate needs one inversion more than the main upb gate, and in the first PFD that stage was a kit
inv_2, whose rise is slower than its fall. The steering switches add a second part, a net charge
each cycle from their channel charge, which depends on the output voltage.

## Fix

The extra dn stage is now an inverter of its own (xbal_p, xbal_n) with a 3.9 um pmos against a
0.74 um nmos. Its pmos width moves the net charge at zero phase error by about 0.37 fC per um at
code 42 (typical corner), so it was set to null the charge there. The four steering switches went
from 8 and 4 um to 6.2 and 3.1 um. The switch width sets how the net charge moves with the output
voltage: at typical and code 42 it changed by +1.96 fC/V with 2.4 and 1.2 um switches, by
+0.93 fC/V with 5 and 2.5 um, and by -1.44 fC/V with 8 and 4 um, and 6.2 and 3.1 um lies near
the null.

| Corner | 0.35 V (ps) | 0.6 V (ps) | 0.85 V (ps) | Source |
|---|---|---|---|---|
| typ | 2.82 | 2.04 | 1.54 | hand runs of the charge deck, two cycles, 2.0 ps before the final 0.4 um on xbal_p |
| slow | 9.3 | 1.3 | -7.7 | pump testbench at slow |
| fast | -0.4 | 1.8 | 3.3 | pump testbench at fast (4.4 ps at code 17, 0.6 V) |

The widths printed by the testbench are taken at vdd/2 on the up (dummy) and dn (main) gates, so
a width difference there is not the lock offset. With the fix the dn gate pulse is 25 to 45 ps
narrower than the up gate pulse, and the net charge still balances.

## Open

At the slow corner the net charge moves with the output voltage by about +1.7 fC/V at code 42,
nine times the typical figure, so the lock point spreads to +9 ps at 0.35 V and -8 ps at 0.85 V.
The switch width that nulls the slope at typical does not null it at slow, so the slope is not set
by the channel charge alone. The sampler's clock trim (samp_trim) centres the sampler on the lock
point wherever it sits, within its range.

# Pump testbench search and cost

The pump testbench stopped at three crossings because the net charge did not cross zero between
-10 and +10 ps of phase error, and at slow_cold because its decks set gminsteps=0, which left the
bias cell's operating point to source stepping alone, and that failed.

The decks now keep gmin stepping and raise itl1 to 1000, as the other benches do. Where the charge
does not cross zero among the phase errors run, the testbench extrapolates the lock point from the
two outermost points on that side and runs one more deck with points 5 ps either side of the guess,
beyond those already run. It repeats this up to four times and fails when no crossing is found
within 200 ps of zero phase error, or when the charge changes sign without rising through zero.

| Setting | Value | Reason |
|---|---|---|
| Reference cycles a deck | 2 | the second cycle's charge is within 0.006 fC of the third's |
| Largest time step | 100 ps | the same 0.006 fC, and about 40% less CPU |
| Copies in a deck | one phase error each | every copy switches at the same instants |

The comparison was run on the +10 ps deck at ff_wcs (hand deck against the pump testbench's own
run, schematic). The testbench prints its CPU time as cpu_s. The run at ff_wcs before these cuts
took 1,144 s.

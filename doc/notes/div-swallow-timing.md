# Swallow timing in the first cell

With the e latches at half the p latch current (120 uA), p = 1 counted 18 and p = 4 counted 16, while p = 0, 2 and 8 were right.

In cell 1 the swallow latch released too late at 4.2 GHz, so p1 still saw s high at the start of the next low clock phase and a second input cycle was swallowed. In cell 3 the modulus latch leaked while it should hold, because the clock arriving from cell 2 was small (about 0.16 V a side), so mo ended half a cycle early and the swallow latch never overlapped a rising clock.

The p latch current was raised to about 280 uA in cell 1 (590 ohm tails) and the e latches to about 150 uA, and the level-shift capacitor was enlarged. Every static program then counted correctly at the typical corner, at the cost of about 0.2 mA over the chain budget.

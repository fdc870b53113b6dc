# Model: residue steps near an edge threshold

## Cause

The behavioural divider places its edge where the phase t/Tref + (psi - r)/N crosses an integer,
and its falling edge half a period later. The residue r steps by up to 1.5 oscillator cycles once
a cycle. A step applied on the falling edge of div_clk can move the phase back across the
threshold it has just passed, which gives the logic a second clock edge.

## Fix

A quarter clock is made from the same phase (high within a quarter period of the rising edge).
The wrapper arms on the rising edge of div_clk and moves the residue on the next falling edge of
the quarter clock, a quarter period from both thresholds. The largest step is 0.064 of a period
at N = 23.5, so neither threshold is crossed. A glitch of the quarter clock finds the wrapper
disarmed and is ignored.

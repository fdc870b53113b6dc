# Loop bench: the slow corner voided by a silent divider

In the CI run the loop bench at slow stopped after its settling run with "div_clk did not fall
within 24 ns", so the slow figures of lock_corners, which the settling run had measured (24.87 ps),
were voided with the rest of the run.

## Cause

The settling run uses the behavioural divider, but the ten transistor cycles use the real chain,
which does not divide at 1.14 V (the divider's own row, divider_moduli). The probe of the first
falling edge of div_clk raised a measurement error, which ended the whole bench.

## Fix

A chain that gives no div_clk edge raises its own error, and the bench then counts every checked
cycle wrong (cycle_errors = 10) and keeps the settling figures. This path has not yet been run end
to end.

# divider_moduli

Row: div.modulus_errors = 0 over moduli 16 to 31 at 4.2 GHz at every corner. It holds at typ and
fast and is missed at slow (ss, 1.14 V, 125 C, res_wcs, cap_wcs), where the chain gives no div_clk
edge. Each attempt below was run on the schematic with estimated wire loads.

## Attempt 1: one cell for all four places, resized

What was tried: loads from 2.2 k to 1.5 k, clock pairs of 16 and 8 um and of 20 and 10 um, hold
pairs of 4 and 5 um, vref lifted to a third or a quarter of the swing, smaller level-shift
capacitors, and input and hold pairs twice as wide.

Measured: no toggling in most cases; with wider input and hold pairs every cell oscillates on its
own again, cell 1 at 1.24 GHz against the 2.1 GHz it must reach. The divider testbench at slow
with the cell kept from the first loop gives no div_clk cycle.

Why it missed: cell 1 needs speed and cells 2 to 4 need gain, and one cell can't give both
within the current budget.

## Attempt 2: a first cell of its own, same latch style

What was tried: cell 1 with 1.5 times the widths and tail conductance and two thirds of the load,
then with its e latches at the strength of its p latches, vref taken from the middle of q, the
modulus input shifted down to cell 1's levels, and loads of 2.2 k and 1.2 k; cells 2 to 4 with
input and hold pairs twice as wide (hand runs of the chain with static p at slow).

Measured: p = 0 counts 16, but p = 1 counts 16 and p = 15 counts 30 or 32, because cell 1 never
swallows; 3.1 to 3.8 mA at slow.

Why it missed: the p latches of cell 1 reach about 0.25 V a side at 4.2 GHz, and the swallow path
(e1, e2, p1) loses amplitude at each latch, so s never reaches p1 within a half period.

## Attempt 3: more room for the clock pairs of cell 1

What was tried: the clocks ac coupled through cap_cmim onto a replica bias (diode and scaled tail
resistor) that holds the tail at 0.10 V, and onto a current-mirror bias with no tail at all
(hand runs of cell 1 alone, loaded by cell 2, at slow).

Measured: with the replica bias the clock pairs have 0.16 to 0.24 V across them, and the cell sits
at its balance point with no output; with the mirror bias the clock devices see only 50 mV of drive
and the cell stops. Both divide by 2 and 3 at typ.

Why it missed: the 1.14 V supply leaves too little for the load swing, the data pairs' gate-source
voltage with body effect (about 0.58 V at this corner) and the clock pairs together. The
unchanged chain at the same process and temperature toggles with a 1.425 V supply, which points at
a chain on vdd_osc or latches with one level fewer, both changes outside the cell.

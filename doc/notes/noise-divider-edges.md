# Edge noise of the divider and div_out

The chain does not divide at the slow corner (see the divider's own record), so its edge cannot
be taken from the chain itself. The jitter bench drives the last div23 cell (p = 0, dividing by 2)
and div_out from a clean differential clock at the cell's own input rate, fvco/8, at 0.7 V common
mode and 0.15 V a side, which is about what a cell's level shift gives the next cell. div_clk
drives a kit inverter and 10 fF for the DTC and the logic's clock tree. The latch's clock-out
edge is counted once for each of the four cells, and div_out's comparator, NAND and two
inverters once. The first cell's edge behind vco_buf is therefore an estimate from the last
cell's.

| Stage | Timed where | White rms at slow |
|---|---|---|
| Clock out of a cell (qp, qn) | qp - qn crosses zero | 0.10 ps a cell, 0.20 ps for four |
| div_out comparator, NAND and inverters | each output crosses vdd/2 | 0.41 ps, 0.33 ps of it the comparator |

## Clock held at its initial value

The first noise runs read a drive current of 28 uA for a latch edge that the transient showed
slewing at 7 V/ns, so the node capacitance came out at 4 fF. The clock came from ideal PULSE
sources, so the 1 ohm holds of the noise runs could not move it, and every operating point had
the clock at the source's initial (low) level, with the latch holding instead of tracking. The
clock sources now have 200 ohm source resistors. The drive then reads 247 uA and the capacitance
35 fF.

## Latch outputs taken one side at a time

With each side of the latch timed alone, the falling side read a drive of +2.3 uA, against its
own edge, and the bench stopped. Its neighbour's rising edge couples into it through the hold
pair's gate-drain capacitance, which the held operating point does not see. A differential stage
is now timed where its two sides cross. Its drive, conductance and noise are those of the
difference (both holds moved by 5 mV in opposite directions, noise read as v(qp, qn)), as the
ring's noise already was.

# Swallow margin of the first TSPC cell at slow

With a clock of real edges (31 ps from 20 to 80 %) the TSPC chain of the note on the CMOS divider
chain had no working high time at the slow corner: p = 1 counted 18, p = 3 18, p = 5 22 and p = 7 22
at 50 %. Every step of cell 1's swallow used up its clock phase. q fell 0.65 input periods after
the rising edge, inside the low phase in which e1 reads it, mo of cell 1 rose at 0.85, and the
path from the next rising edge through e2, the p gate and the flip-flop's first stage (s at 0.40,
sb at 0.67, b at 0.88) ended after the clock had fallen.

The p gate was moved ahead of e2 in every cell, so e2 latches NAND(mo, p) and holds sb itself. The
gate's delay then falls before the clock edge, and sb falls about 0.25 period after the edge
instead of 0.67. Cell 1's clock out inverters were doubled (4 and 2, then 8 and 4 um) so that
cell 2's modulus output falls earlier, and the local q nmos was raised from 0.75 to 1 um.
Larger local q inverters or clock out inverters loaded q and moved the failure elsewhere.

With these changes the chain counted 17, 19, 21, 23 and 31 for p = 1, 3, 5, 7 and 15 at every
high time from 43 to 57 % (pulse clock through 100 ohm, 31 ps edges, static p, slow corner, hand
runs on the schematic). slow_cold was not run.

The TSPC cells read p at a different point of the output period than the div23 cells. Behind a
clock stage from vco_buf at slow, with p launched on the falling edge of the OR of the last cell's
clock and modulus outputs, the two p0 changes that follow the modulus 16 cycle were read one cycle
late (17 counted 16 and 18 counted 19), since div_clk is low for only 0.68 ns after that cycle and
the launch takes 0.50 ns. The p timing must be settled before the chain goes into the netlist.

# Late swallow of a CML first cell ahead of a CMOS chain

A chain of a CML first cell, a CML-to-CMOS stage and three TSPC cells counted every static p right at
the slow corner, but with p changing every cycle as in the divider testbench it counted 16 for 17 and
19 for 18. Hand runs on the schematic at slow (ss, 1.14 V, 125 C, wcs passives) with the bench's ring
stand-in, bias cell, vco_buf and out_buf gave these counts. The total over the two cycles was right.

The first cell reads its enable (the NAND of cell 2's mo and p0) 2.2 to 2.9 ns after the rising edge
of div_clk, the last read of the modulus ripple from cell 4 down to cell 1. Its swallow then holds q
for one input cycle. With div_clk taken as q4 or mo4, the next rising edge of div_clk follows an edge
of cell 1's q by about 1 ns (the CML-to-CMOS stage, three TSPC cells and div_out). In a cycle of 17 or
18 input periods (4.0 to 4.3 ns) the swallow came after the q edge that sets the next div_clk edge, so
it lengthened the following cycle instead. Longer moduli leave the time, and static p hides the fault
because every cycle swallows alike.

Taking div_clk from mo4 alone, which rises about half a period of cell 4's clock after q4, put the
first cell's swallow back inside its own cycle, and moduli 16 to 24 counted right at slow. div_clk is
then high for only 2.0 ns against the 2.5 ns minimum, and p3 must be held back longer, because the
falling edge that launches p comes earlier with respect to the reads of cell 4.

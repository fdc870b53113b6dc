# bb_sampler: offset from unequal edge rates

In the chip, d comes from the sg13g2_inv_4 of ref_buf and clk from the sg13g2_mux2_2 at the DTC
output, which also drives a PFD flip-flop. At typical the 20 to 80% times at the sampler pins
were 24 ps on d and 56 ps on clk. The first inverter of each input responds later to the slower
edge, so with equal input stages early stayed high with clk 12 ps ahead of d at the 50% points.

A stronger first stage helps little. In a deck with only the input stage, the delay difference
between the two edges was 10.7 ps with a kit inv_2 and still 6.5 ps with a 4 um nmos and a
0.6 um pmos. The d pin now carries a 29 fF cap_cmim (xc3), which slows the inv_4 edge to about
the rate of the mux2_2 edge, and both pins keep a kit inv_2 as the first stage. The offset then
stays within 3 ps at every corner (table in the sampler offset note).

The fix holds for these two drivers. If ref_buf or the DTC output cell changes, xc3 must be sized
again with the sampler testbench.

# dtc: kick at the rising edge

With the plates kicked at the rising edge, code 0 had to cross only after the kick and the
current had settled, which put D0 at 1065 ps at typical and 1456 ps at slow. The latest edge at
slow then came 2.96 ns after the input edge, after div_clk falls.

The plates now take the new code in the low phase. For about 1 ns after the falling edge (four
sg13g2_dlygate4sd3_1) a pmos holds x at vdd while every plate returns high, then the plates of the
low bits fall. x floats meanwhile, so charge is conserved and a bit that arrives late still gives
the right start voltage. The rising edge only steers the current into x, so code 0 can start
0.15 V above the receiver's threshold.

With two delay cells the window was 0.45 ns. The plates of the previous code were still rising
when the pmos turned off, and x started 34 mV above vdd at code 1023, an offset that depended on
the previous code.

# Program bit hold in the first cell

At the fast corner (ff, 1.26 V, -40 C) the chain counted 16 where 17 was programmed, and 20 where 21 was, while every static program counted correctly. Both cases are a change of p0 alone with p1 low.

Each cell reads its p bit while its modulus input is high, and that interval ripples from cell 4 down to cell 1 after div_clk has fallen. Cell 1 reads p0 until about 0.3 ns after the falling edge. The bench's launch flop and sg13g2_buf_2 take about 0.36 ns at typical but only 0.26 ns at the fast corner, so the new p0 arrived inside the last read of the cycle before.

Each div23 now passes p through a 10 k rppd and a 55 fF cap_cmim ahead of its inverter. This holds the bit back by about 0.55 ns at typical, so the new value takes effect after the last read and still well ahead of the first read of the cycle it counts in. The p window figures of the divider bench are given at the p pins with this delay included.

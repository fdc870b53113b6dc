# Divider bench

The divider bench first ran six decks of 65 to 80 ns each, three passes over every modulus, and took about 24 minutes of CPU a corner. It now runs two decks in parallel, one for moduli 16 to 24 and one for 25 to 31, so every modulus is judged once in about 120 ns of simulated time. The largest time step is 8 ps, about 30 points a VCO period, which is enough for the counts and for div_clk edges read by interpolation.

The operating point of the chain with its latches and the kit flip-flops needed gmin stepping at every corner, and the r3_cmc model printed its warning on the same log line as the stepping warning, so the run was reported as failed. The decks now ramp every supply from zero in 0.2 ns and start the transient with `uic`, so no operating point is computed. The chain gives two or three irregular div_clk pulses while it starts, so the counter is held in reset for 5 ns and the first cycle after the release is not judged.

The p window check took the div_clk falling edge as the launch time. The modulus signals ripple from cell 4 to cell 1 after div_clk falls, so every falling edge lies inside some cell's read interval, and the check raised on the first edge it examined. The check now takes each p bit's own edges at the div23 pins, the time at which each edge reaches the cell's inverter, and only the read intervals of the cell that uses that bit (its modulus input high). An edge that takes effect inside a read is counted in `p_edges_in_read` rather than stopping the run.

# Divider bench

The divider bench first ran six decks of 65 to 80 ns each, three passes over every modulus, and took about 24 minutes of CPU a corner. It now runs two decks in parallel, one for moduli 16 to 24 and one for 25 to 31, so every modulus is judged once in about 120 ns of simulated time. The largest time step is 8 ps, about 30 points a VCO period, which is enough for the counts and for div_clk edges read by interpolation.

The operating point of the chain with its latches and the kit flip-flops needed gmin stepping at every corner, and the r3_cmc model printed its warning on the same log line as the stepping warning, so the run was reported as failed. The decks now ramp every supply from zero in 0.2 ns and start the transient with `uic`, so no operating point is computed. The chain gives two or three irregular div_clk pulses while it starts, so the counter is held in reset for 5 ns and the first cycle after the release is not judged.

The p window check took the div_clk falling edge as the launch time. The modulus signals ripple from cell 4 to cell 1 after div_clk falls, so every falling edge lies inside some cell's read interval, and the check raised on the first edge it examined. The check now takes each p bit's own edges at the div23 pins, the time at which each edge reaches the cell's inverter, and only the read intervals of the cell that uses that bit (its modulus input high). An edge that takes effect inside a read is counted in `p_edges_in_read` rather than stopping the run.

## Drive from vco_buf

The chain was driven by an ideal 300 mVppd sine source through 100 ohm, which hid both vco_buf's swing into its real loads and the shape of its output. The bench now builds the front end of the loop: the ring stand-in of the out_buf testbench (0.15 V a side through 830 ohm and 150 fF), the bias cell, vco_buf, and out_buf with 100 fF on its output beside the first divider cell. The input edges are the rising zero crossings of vco_buf's differential output. out_buf is among the bench's cells in the sign-off configuration, as div23 and out_buf are among the vco bench's, so both benches take them from the cell netlist that signoff writes. The ring stand-in and the bias cell's loads are the out_buf testbench's own lines (`ring_front` in `benches/outbuf.py`).

The bias cell does not start from zero with `uic`, so every deck now begins at an operating point with the bias cell's node guesses, `itl1=1000` and `gminfactor=2`, as in the out_buf testbench. At ff_wcs the operating point failed with the chain powered (gmin and source stepping both failed, while the bias cell, vco_buf and out_buf alone converged), so a deck whose operating point fails is run again with the chain's and div_out's supplies ramped from zero in 0.2 ns, and the log says so. A third, short deck runs the same front end at 3.6 GHz with p held at 0 and gives `vco_buf_mvppd`, the smallest peak-to-peak differential swing of any cycle after 4 ns. The decks run one at a time. The chain and div_out currents are averaged from 1 ns after the reset to the end of each deck, so they are printed also when the chain gives no div_clk, and `cpu_s` is printed at the end of every run.

## Output edge lag

With vco_buf as the source the unchanged chain counted 21 as 20 and 22 as 23 at typical (divider bench deck of moduli 16 to 24 with the vco_buf of the netlist, schematic), and 17 as 18, 18 as 17, 21 as 20 and 22 as 23 with the 700 ohm vco_buf of the note on vco_buf's swing (`signoff sim signoff/gaitsynth.toml div --corner typ` on that copy, schematic). Each pair adds up to the right total. The time from the last vco_buf edge to each rising div_clk edge was 130 to 168 ps in most cycles and 234 to 236 ps in others, a spread of 105 ps against a 238 ps input period, so an output edge that lands a few picoseconds before an input edge moves one count from one cycle to the next. With the 700 ohm vco_buf the spread at typical is 110 ps in the deck of moduli 16 to 24 and 7 ps in the deck of 25 to 31. The bench prints the larger as `lag_spread_ps`, taken as the shortest arc of one input period that holds every lag, so that lags on either side of an input edge count as close. The spread depends on the program, so the loop sees it as a phase error at the PFD that the DTC does not cancel. It has not been traced to its stage of the chain.

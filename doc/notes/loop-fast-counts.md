# Loop bench: wrong counts at the fast corner

In the ten transistor cycles at the fast corner (run of CI, band 0, pump code 0), 6 of 10 divider
cycles counted a modulus other than 16 + p, although the divider bench counts every modulus right
at 4.2 GHz at fast. The difference between the two was the launch of p. The loop launched it from
the logic through its output bridge and a kit buffer, the divider bench from kit flip-flops on
the falling edge of div_clk, followed by the same buffer.

The two launches were compared in the divider bench's deck at the fast corner with the chain of
the present tree, once with the bench's flip-flops and once with the loop's former path (an
ideal flip-flop on the falling edge, a 20 ps bridge and sg13g2_buf_2).

| Launch | p pin edge after div_clk falls | Earliest safe pin edge | Wrong counts | Edges inside a read |
|---|---|---|---|---|
| kit flip-flops | 244 to 256 ps | 25 ps before the fall | 0 of 16 | 0 |
| bridge and buffer | 49 to 59 ps | 25 ps before the fall | 0 of 16 | 0 |

With this chain both launches count right, but the buffer path leaves about 75 ps between the
new p and the end of the last read, against about 270 ps for the flip-flops. The failure of the
first loop was seen with an earlier chain, which is no longer in the tree, so its cause was not
reproduced by a run. The flip-flop launch is adopted because it is the launch that the divider
bench verifies at every corner, with about 0.2 ns more margin.

p is now launched in `pll_top` by four sg13g2_dfrbp_1 beside the chain, clocked by an
sg13g2_inv_1 from div_clk, each followed by sg13g2_buf_2 as in the divider bench. The logic hands
over the next p (the modulator's modulus during the cycle before), so the flip-flops add no
cycle of latency. The loop bench feeds the next p through a bridge with a 200 ps ramp, which
stands for the clock-to-output time of the logic's own flip-flops and covers the launch
flip-flops' hold time. The loop bench prints the pin edges' delay after the falling edge as
p_launch_min_ps and p_launch_max_ps.

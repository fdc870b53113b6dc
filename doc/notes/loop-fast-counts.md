# Loop bench: wrong counts at the fast corner

In the ten transistor cycles at the fast corner (run of CI, band 0, pump code 0), 6 of 10 divider
cycles counted a modulus other than 16 + p, although the divider bench counts every modulus right
at 4.2 GHz at fast. The difference between the two is the launch of p: the loop launches it from
the logic through kit buffers about 0.1 ns after div_clk falls, the divider bench from kit
flip-flops. Cell 1 reads p0 until about 0.3 ns after div_clk falls, and the RC hold in each div23
is shorter at fast. This cause is not confirmed by a run yet, and the row lock_corners_cycles
stays on the pending list.

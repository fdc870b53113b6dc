# dtc: delay that depends on the previous code

The delay at code 0 measured 937.6 ps on the first edge after the warm-up edges, all at code 0,
and 940.9 ps on an edge that followed code 511, at typical. Code 1023 does not show it. The
likely cause is the floating bottom plate of an off cell. A cell that was on in the last cycle
starts its edge with the plate exactly at vdd, while one that stayed off has drifted with the
off switch's leakage, so its junction carries a slightly different charge through the edge.

Holding every bottom plate at vdd during the low phase (switch drivers made NOR gates of the bit
and the inverted input) removed the dependence, but the switches of the fine node then turned
off while its edge had already started, the fine steps collapsed (code 1 came out faster than
code 0) and the coarse bow grew to 13 ps. That change was taken out again, and the effect is
measured by dtc.alt_error_ps.

The size of the effect depends on when and how fast the code reaches the switches. With one
flip-flop per bit driving a sg13g2_buf_2, code 0 after code 1023 came 3.5 ps late at typical.
With one flip-flop feeding every bit through a sg13g2_or2_1 and a sg13g2_buf_2, it came 1.6 ps
late.

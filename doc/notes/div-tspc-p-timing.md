# p timing of the TSPC chain

## Failure

Behind its clock stage at the slow corner, with p launched on the falling edge of a div_clk that
rose with the last cell's output (out), the TSPC chain counted 16 for 17 and 19 for 18 after a
modulus 16 cycle. Bit 0 of p took effect one cycle after bits 1 to 3.

## Cause

Every cell reads its p bit at a fixed time after out rises, whatever the modulus. With the chain
alone at slow (pulse clock at 4.2 GHz, 50 % high, static p) the modulus signals are high at these
times after out rises:

| Signal | Bit read | High (ns) |
|---|---|---|
| m4 | p3 | 0.93 to 2.88 |
| m3 | p2 | 2.08 to 3.08 |
| m2 | p1 | 2.44 to 2.99 |
| m1 | p0 | 2.73 to 3.22, or to 3.45 with p0 = 1 |

The swallows of cells 2 to 4 follow their reads within the same output period. Cell 1's swallowed
input period, however, comes after the input edge that produces the next rising edge of out (its
stretched low phase ends 0.06 ns before out rises). Measured between rising edges of out, bit 0 of
a word therefore sets the following cycle. No launch edge can correct this while div_clk rises
with out, because bit 0 would have to be in place before the reads of bits 1 to 3 of the previous
word end.

## Fix

div_clk rises with m4, which is produced by the c3 edge after cell 1's swallow, and falls at the
first rising edge of c3 after m4 has fallen. A kit flip-flop clocked by c3 samples m4, and div_clk
is m4 OR (NOT c3 AND the sample). Every swallow of a word then lies between two rising edges of
div_clk, and p, launched on the falling edge, changes between 3.45 ns after out rises and 0.93 ns
after the next rise.

In the divider testbench setting (clock stage from vco_buf, counter sequence of moduli 16 to 31,
hand runs on the schematic) this counted right at slow, typ and fast. p changed at least 0.48 ns
before m4 rose and at least 0.8 ns after cell 1's read ended, at slow.

| Corner | div_clk high (ns) |
|---|---|
| slow | 2.68 to 4.36 |
| typ | 2.73 to 4.40 |
| fast | 2.76 to 4.44 |

The falling edge moves with the swallows of cells 2 and 3, so div_clk is high for more than 4 ns at
moduli 22, 23, 30 and 31. In the cycles of moduli 16 to 23 div_clk is low for only 1.11 to 1.35 ns at
4.2 GHz.

# Logic: p for the launch flip-flops of pll_top

## Cause

pll_top passes p through four kit flip-flops on the falling edge of div_clk before the divider
chain. The modulator registered p, r and 1 - r of a step on the same falling edge, which suited a
divider that counts p from the next rising edge. With the launch flip-flops in the path, the
divider counted each p one cycle later, while the code that delays the edge closing that cycle
still came from the residue of the step before. Every code was then paired with the wrong residue.

The logic bench was rerun with its divider model taking p through a falling-edge register, as
pll_top does, and the previous logic. Every code differed from the one that cancels the residue of
the counted cycle, and the sign-LMS settled 10.4% (x = M/2+1), 21.3% (x = M/4+1) and 26.1% (x = 1)
below the DTC gain, against the 3% limit.

## Fix

p still leaves the modulator on the falling edge of its step. r and 1 - r of that step leave one
falling edge later, so the code that delays the edge closing the cycle counted with p carries that
step's residue. The delayed residue is formed from the step's own s1 and c2 registers
(r = c2 - s1 / M), so the change costs 15 flip-flops and no adder.

| Falling edge | Logic hands over | Launch flip-flops hold | Code launched from | Edge that the code delays |
|---|---|---|---|---|
| k | p of step k | p of step k-1 | r of step k-2 | rising edge k+1, closing the cycle of step k-2 |
| k+1 | p of step k+1 | p of step k | r of step k-1 | rising edge k+2, closing the cycle of step k-1 |
| k+2 | p of step k+2 | p of step k+1 | r of step k | rising edge k+3, closing the cycle of step k |

Rising edge k+1 follows falling edge k. The divider counts p of step k from rising edge k+2 to
rising edge k+3.

The logic bench now takes p through a falling-edge register and compares the modulus counted in
every cycle, and the code that closes it, with its own model of the modulator. loop_cosim holds the
same modulator, so the transistor loop bench can drive pll_top with its p directly.

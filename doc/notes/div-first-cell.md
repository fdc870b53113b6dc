# First divider cell at the slow corner

The divider testbench at the slow corner (ss, 1.14 V, 125 C, res_wcs, cap_wcs) still gives no
div_clk edge with the chain of four equal div23 cells (`signoff sim signoff/gaitsynth.toml div
--corner slow`: only 0 div_clk cycles after reset). A first cell of its own was tried in hand runs
of the chain with static p and of the first cell alone, at 4.2 GHz and 300 mVppd. None was kept,
and the chain is unchanged.

## Findings

Levels between cells. Each latch compares single-ended inputs with vref, the middle of its own e2
swing. With a first cell of other loads and currents, the modulus input from cell 2 (0.82 to
1.14 V) never fell below the first cell's vref (0.80 V), so its mi device always conducted and mo
never rose. Taking vref from the middle of q, and shifting mi down by a 10 k and 45 k rppd divider
with a 54 fF speed-up capacitor, put both inputs across vref, but mo still rose to only +0.1 V.

Swing at speed. At 4.2 GHz the p latches of the first cell reach only about 0.25 V a side (high
level 0.97 V, not vdd), so q crosses vref by 80 to 120 mV. The swallow path e1, e2, p1 loses
amplitude at every latch (mo peaks at +0.11 V, s at -0.09 V) and s never reaches p1, so the cell
divides by 2 for every p, also with mi held active.

Headroom. With the clock at 0.75 V the tail node sits at about 0.15 V and the data pairs' common
source at 0.19 to 0.29 V, so the clock pairs see 0.05 to 0.15 V. Larger loads (2.2 k at 1.5 times
the current) lowered the balance level and the first cell stopped. Clocks coupled through
cap_cmim onto a replica bias (a diode and a scaled tail resistor) kept the tail at 0.10 V and the
clock pairs at 0.16 to 0.24 V, and the cell still sat at its balance point. Clocks coupled onto a
current-mirror bias with no tail gave the clock devices only 50 mV of drive and no toggling.

Supply. The unchanged chain at ss and 125 C with a 1.425 V supply (vdd_osc at the slow corner)
toggles at every modulus tried and the first cell alone divides by 2 as at typical, so the
latches are limited by the 1.14 V stack, not by the devices' speed. At that supply the chain
counts 18, 32 for p = 1, 15 (one input cycle swallowed twice, the late release of the swallow
latch that the note on swallow timing describes), and draws 4.0 mA.

| First cell tried (cells 2 to 4 with input and hold pairs twice as wide) | Slow corner, static p |
|---|---|
| 1.5 times widths and tail conductance, two thirds of the load | p = 0 divides by 16, p = 15 counts 30 |
| as above, vref from q | p = 1 counts 16, p = 15 counts 30 |
| input and hold pairs 12 and 9 um, e latches as the p latches | the first cell runs at a third of the input, 3.6 mA |
| e latches as the p latches, vref from q | p = 1 counts 16 |
| as above, mi shifted down | p = 1 counts 16, p = 15 counts 32 |
| as above, loads 2.2 k | no output |
| as above, loads 1.2 k, tails twice as wide | p = 1 counts 16 |
| clocks ac coupled onto a replica bias, tail at 0.10 V | no output |
| clocks ac coupled onto a mirror bias, no tail | no output |
| cells 2 to 4 with 6 and 3 um clock pairs | cells 2 to 4 stop |

The way forward is room in the stack rather than more current. Either the chain (or at least the
first cell) runs from vdd_osc, which needs a supply pin on the divider level and CML-to-CMOS
levels in div_out that suit it, or each latch loses a level, for example with the AND gates moved
out of the latches into a separate gate stage between them.

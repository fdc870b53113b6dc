# Current-stealing latches in the divider

A divider cell of current-stealing latches was built to free the 1.14 V stack of its clock pair (divider_moduli, attempt 7). Each pair has its own mirror tail, and a device beside it with its drain at vdd takes the tail current while its clock is high. The AND gates became one more device beside each track pair, so the single-ended reference went away. The cell was not kept and the netlist is unchanged.

## Cause

The stealing device and the pair device whose gate is highest share the tail by their widths and the difference of their gate voltages. When the clock has the data's own levels, a latch holds against its data only when the clock swings over the whole data swing. In hand runs at slow (schematic, commit 4bba6c3) the first cell divided by 2 and 3 at 4.2 GHz with a clock of 0.68 Vppd and 1.04 mA, but did nothing with 0.34 Vppd. Its own q reached 0.16 Vppd with a second cell of the same style as its load, and that cell followed its clock instead of dividing it. A second cell of 1 um data pairs let q reach 0.46 Vppd, but the first cell then swallowed irregularly, and four cells drew 3.78 mA at slow and 5.95 mA at fast. At a slow clock both latches of a cell are partly transparent through each crossing, and the third and fourth cells ran free at typical. A clock buffer for the first cell gave 0.18 to 0.20 Vppd into the stealing gates for 0.45 to 0.47 mA.

## Fix

None was found within the current budget. A current-stealing divider needs a clock larger than the data swing at every cell, which means a clock output stage in each cell and a first-cell clock of about 0.7 Vppd at the data's levels. Both cost current that the 3.5 mA budget does not leave, since each latch already carries two tails.

# Wide single-finger pmos

A pmos mirror for a divider clock buffer, sg13_lv_pmos of 96 um by 0.25 um drawn as one finger, passed
29 uA at the slow corner, while a 16 um device of the same length passed 139 uA at the same gate and
drain voltages. The same 96 um device with ng=6 passed 833 uA, six times the 16 um device as expected.
The 96 um device's current hardly changed between 0.4 and 0.8 V at its drain. These were operating-point
runs of the model with the kit corner header of the slow corner (ss, 125 C, 1.14 V).

A 10 um single-finger sg13_lv_nmos passed slightly more than five times a 2 um one at the same bias,
so the nmos model showed no such loss at the widths tried.

Every pmos wider than about 8 um is therefore drawn with ng set so that a finger stays at or below 8 um.
A pmos sized from a narrower device's current must be checked for this before its current is trusted.

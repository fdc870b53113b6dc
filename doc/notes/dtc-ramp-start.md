# dtc: ramp current switched in its source leg

The first ramp switched its current source on at the rising edge with an nmos in the source leg
and kicked the plates at the same edge. In the low phase the source node floated up to about
0.8 V, so the current started with a burst, and the gate bias (decoupled by 0.6 pF) dropped by
about 40 mV when the source fell and recovered over the whole ramp. The plate drivers (sg13g2_nor2_1
into sg13g2_inv_8) took 500 ps, so the kick was still moving x when code 0 crossed. At typical the
span was 573 ps and the deviation from the line reached 9.4 ps at code 31.

The current source is now always on and its drain is steered between x and vdd by two nmos
switches, so the bias sees no step at the start of the ramp.

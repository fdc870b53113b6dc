# dtc: bow of a single loaded node

The first version with the parallel reset put all 31 coarse cells on one node. The node itself
was linear: its crossing at vdd/2 moved by 235 ps for every 256 codes across the whole range.
The integral nonlinearity was 15.7 ps at typical all the same, a bow that peaked at mid-scale.
It came from the stages after the node. The receiver delay rose from 64 ps to 97 ps over the
range and the next NAND from 50 ps to 83 ps, and both rose fastest at low codes, because a static
gate's delay grows more slowly than the transition time of a slow input. A Schmitt receiver was
tried and gave 23 ps, since its trip point sits lower on the exponential.

c9 now switches all of coarse node a (16 cells) and c8 to c5 share coarse node b (15 cells and a
dummy). Node a only ever sits at its two ends, so its bow never shows, and node b bows over half
the range it had before. That gave 7.8 ps at typical in single-edge runs and 10.4 ps in the
testbench, where every edge follows another code, which still misses the specification's 4 ps. Splitting further into nodes of eight cells is expected near 4 ps but adds about 250 ps of
delay at code 0 for each node, which the timing window between the DTC's latest edge and the
falling edge of div_clk does not allow at the slow corner.

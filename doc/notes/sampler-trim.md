# bb_sampler: clock trim

The sampler's zero must sit on the pump's lock point, which the PFD and pump leave a few
picoseconds from zero phase error and which moves with vctrl and the corner. A 5-bit trim,
samp_trim, delays the sampler's clock path in steps of about 1.5 ps, offset binary with code 16
at the centre. A higher code delays the clock side, so early stays high up to a later clk edge.

| Port | Description |
|---|---|
| trim0 to trim4 | samp_trim[4:0], 1.2 V from kit buffers, code 16 is the centre |

Each trim unit is an nmos (0.5 um by 0.26 um) whose gate is on clkb, the output of the clk input
inverter, and whose source and drain are driven by the inverted bit. With the bit set, the channel
inverts while clkb falls through the upper part of its swing, which slows the edge that starts the
clock-side ramp. The units are binary-weighted groups of 1 to 16. The channel charge of a group
flows through its control inverter, so the inverters grow with the groups (inv_1, inv_1, inv_2,
inv_4, inv_8). With an inv_1 on every group, the step from code 15 to code 16 was 0.11 ps against
2.4 ps for the others.

The d side carries the same array on db with its controls tied as for code 16 (the 16-unit group
on, the rest off), so at code 16 both paths see the same load and the offset of the sampler is that
of the untrimmed design.

## Results

Delay from the clk pin to the clock-side ramp at vdd/2 for each of the 32 codes, one deck of 32
copies (the trim deck of the sampler testbench, run by hand through the bench's own functions;
schematic with estimated wire loads).

| Corner | Step (ps) | Smallest step (ps) | Largest step (ps) | Below code 16 (ps) | Above code 16 (ps) | Range (ps) |
|---|---|---|---|---|---|---|
| typ | 1.60 | 1.54 | 1.68 | 25.9 | 23.6 | 49.5 |
| slow | 2.19 | 2.14 | 2.25 | 35.3 | 32.6 | 67.9 |
| fast | 1.29 | 1.24 | 1.38 | 21.1 | 19.0 | 40.1 |

The delay change equals the move of the sampler's threshold only while the ramp slope stays the
same, which holds because the trim acts ahead of the ramp driver.

The fast corner spans 40 ps, less than the 48 ps of 32 steps of
1.5 ps, but more than twice the lock-point spread measured so far (-7.7 to +9.3 ps at slow).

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
copies (the trim deck of the sampler testbench, signoff sim at each corner, schematic sampler with
estimated wire loads, clk driven by the DTC's output gate from kit cells).

| Corner | Step (ps) | Smallest step (ps) | Largest step (ps) | Below code 16 (ps) | Above code 16 (ps) | Range (ps) |
|---|---|---|---|---|---|---|
| typ | 1.61 | 1.54 | 1.66 | 26.0 | 24.0 | 50.0 |
| slow | 2.22 | 2.17 | 2.29 | 35.7 | 33.0 | 68.7 |
| fast | 1.28 | 1.21 | 1.36 | 20.7 | 18.8 | 39.6 |

The delay change equals the move of the sampler's threshold only while the ramp slope stays the
same, which holds because the trim acts ahead of the ramp driver.

At the fast corner the trim spans 39.6 ps, less than the 48 ps of 32 steps of 1.5 ps.

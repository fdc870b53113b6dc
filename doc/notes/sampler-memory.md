# bb_sampler: decision that remembered the last one

The first ramp sampler drove its NAND SR latch straight from the two sense nodes. The input
capacitance of a NAND input depends on the level of its other input, so the sense node on the
side that had won the last decision carried a different load from the other. With equal drivers
on both pins and 0 ps between the edges, the testbench got early = 0 after a preset of 0 and
early = 1 after a preset of 1, which is hysteresis of a few picoseconds.

Each sense node now drives its own inv_1, whose input load is the same in both states, and the
two inverters set a NOR latch. The preset no longer changes the decision at any spacing swept.

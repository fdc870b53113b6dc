# out_buf: no output at 3.6 GHz, slow process and -40 C

The crossing of slow process, 1.14 V and -40 C was run once outside CI with the sampler
testbench. At 3.6 GHz the buffer stops toggling at 0.65 V input common mode and gives a duty of
41.3% at 0.75 V and 39.5% at 0.85 V, and the testbench fails on the duty measurement. At 2.8 GHz
the duty is 48.7 to 48.8%.

At this crossing the thresholds are at their highest and the supply at its lowest. At 0.65 V
common mode the tail sits at 0.05 V, in triode, and the self-biased inv_4, which sits at its own
trip point with little overdrive, has a gain of about 1 at 3.6 GHz (0.36 Vpp in, 0.35 Vpp out).
The following inverters then shrink and shift the swing until the inv_16 input no longer falls
far enough to turn on its pmos, and out stays low. Coupling the inputs through cap_cmim onto a
fixed gate bias was also tried. It made the duty independent of the input common mode but did
not change the result at this crossing, so it was not kept.

This case is open. A fix needs more gain at 3.6 GHz ahead of the inverter chain, for example a
second differential stage, and must be checked again at the typical, slow and fast corners.

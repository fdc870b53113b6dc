# out_buf: no output at 3.6 GHz, slow process and -40 C

The crossing of slow process, 1.14 V and -40 C was run once outside CI with the sampler
testbench. The buffer stops toggling at 3.6 GHz at every input common mode, and the testbench
fails on the duty measurement. At 2.8 GHz it still toggles.

At this crossing the nmos and pmos thresholds add up to nearly the supply, so the self-biased
inv_4, which sits at its own trip point, has a gain of about 1 at 3.6 GHz (0.41 Vpp in, 0.43 Vpp
out). The following inverters then shrink and shift the swing until the inv_16 input no longer
falls far enough to turn on its pmos, and out stays low. Coupling the inputs through cap_cmim
onto a fixed gate bias was also tried. It made the duty independent of the input common mode but
did not change the result at this crossing, so it was not kept.

This case is open. A fix needs more gain at 3.6 GHz ahead of the inverter chain (a second
differential stage, or a differential-to-CMOS stage with current-starved rather than self-biased
inverters), and must be checked again at the typical, slow and fast corners.

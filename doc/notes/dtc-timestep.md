# dtc: delays that moved with the simulator step

With ngspice's default truncation tolerance (trtol 7) and a maximum step of 100 ps to 1 ns, the
delay at code 1023 came out 1766 ps, 1794 ps or 1820 ps depending on reltol and the maximum
step, against 1768 ps with a 1 ps step. The slow RC edges of the loaded nodes let the step grow
through the part of the edge that sets the crossing. The testbench now runs with trtol 1, which
keeps the absolute delay within 0.5 ps of the 1 ps run while the step still grows to 100 ps in
the idle part of the cycle.

# dtc: delays that moved with the simulator step

With ngspice's default truncation tolerance (trtol 7) and a maximum step of 100 ps to 1 ns, the
delay at code 1023 came out 1766 ps, 1794 ps or 1820 ps depending on reltol and the maximum
step, against 1768 ps with a 1 ps step. The slow RC edges of the loaded nodes let the step grow
through the part of the edge that sets the crossing. The testbench now runs with trtol 1, which
keeps the absolute delay within 0.5 ps of the 1 ps run.

With trtol 1 the maximum step no longer sets the accuracy at the edges, so it is 1 ns, which
lets the step grow through the idle low phase. The whole testbench at typical gave the same
figures within 0.1 ps with a 100 ps maximum step (d0_ps 939.46 against 939.51, inl_ps 11.66
against 11.59, alt_error_ps 1.60 against 1.56), and took about 17% more time.

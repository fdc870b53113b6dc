# Loop bench: run time

With the 64 coarse settings, the 7-bit pump and the present blocks, the loop bench at typical
took 2964 s of CPU with 128 settling cycles: 1378 s for the settling run and 1302 s for the ten
transistor cycles, against 1699 s and 799 s in the first loop. The transistor runs of the present
blocks cost about three times as much CPU per simulated nanosecond as those of the first loop.

Three changes keep the bench near its earlier length.

- The settling run lasts 96 reference cycles instead of 200. In the run at typical the phase
  error settled within about 45 cycles of the 100 ps step, and the lock error over the last 32
  cycles read 8.6 ps after 96 cycles and 8.9 ps after 128.
- The coarse search ranks the settings with 7 ns runs, measured from 2 ns on, and measures the
  tuning curve at three points of 12 ns at the chosen setting alone. The ring's period still
  drifts by about 0.5% between 2 and 10 ns while its bias settles, which is why the fit keeps
  the longer runs. With banks, the top band of each bank is measured from bank 0 upwards, and
  only the bank that holds the target is searched band by band.
- The probe of the transistor run stops after 0.75 reference periods (3 when div_clk has not
  fallen by then), and the alignment pass one and a half periods after the first falling edge.
  div_clk first falls at 3.9 ns at typical and 1.5 ns at fast, and the probe reads nothing
  after that edge, so the shorter probe gives the same edges. It saves 6 ns of the 120 ns that
  the three transistor runs simulate at typical, about 55 s of CPU.

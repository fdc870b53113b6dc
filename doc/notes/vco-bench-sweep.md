# Oscillator bench run time and the band sweep

One run a setting and a control voltage took 30 to 50 s of CPU with the bank in place, so the 64 settings at two voltages alone would have taken about 30 minutes a corner with three runs at once. Each run now holds one bank and steps the band bits from 0 to 7. The ring settles within about 9 ns after the start-up kick, and within about 6 ns after a band step (0.1% left after 4 ns, 0.01% after 6 ns, bank 0 at typical), so each band is read in the last 4 ns of a 10 ns segment.

The first version stepped the band bits with PWL sources into the kit buffers. At the third edge the transient stopped with a time step too small in the bias cell's start-up transistor (xq_st), at exactly the PWL breakpoint, and moving the schedule by 0.37 ns moved the failure with it. The band inputs are now smooth tanh edges of 50 ps, which set no breakpoints. The kit buffers still drive the ring, so the bits reach it with real edges.

The time step of a run is set from the fastest setting of its bank: the eight runs at 0.85 V go first with a 4 ps step, and the runs at 0.35 and 0.6 V use 50 points a cycle at that bank's measured top.

At the slow corner a band still moved by 0.07 to 0.12% within its record after a step, and the slowest setting (about 1.66 GHz) gave only 6 crossings in 4 ns, so the first slow run stopped at both checks. The record now needs 5 cycles and allows 0.2% between its halves, far below the resolution of any figure that the bench judges.

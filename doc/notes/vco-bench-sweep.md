# Oscillator bench run time and the band sweep

One run a setting and a control voltage took 30 to 50 s of CPU with the bank in place, so the 64 settings at two voltages alone would have taken about 30 minutes a corner with three runs at once. Each run now holds one bank and steps the band bits from 0 to 7. The ring settles within about 9 ns after the start-up kick, and within about 6 ns after a band step (0.1% left after 4 ns, 0.01% after 6 ns, bank 0 at typical), so each band is read in the last 4 ns of a 10 ns segment.

The first version stepped the band bits with PWL sources into the kit buffers. At the third edge the transient stopped with a time step too small in the bias cell's start-up transistor (xq_st), at exactly the PWL breakpoint, and moving the schedule by 0.37 ns moved the failure with it. The band inputs are now smooth tanh edges of 50 ps, which set no breakpoints. The kit buffers still drive the ring, so the bits reach it with real edges.

The time step of a run is set from the fastest setting of its bank: the eight runs at 0.85 V go first with a 4 ps step, and the runs at 0.35 and 0.6 V use 50 points a cycle at that bank's measured top.

At the slow corner a band still moved by 0.07 to 0.12% within its record after a step, and the slowest setting (about 1.66 GHz) gave only 6 crossings in 4 ns, so the first slow run stopped at both checks. The record now needs 5 cycles and allows 0.2% between its halves, far below the resolution of any figure that the bench judges.

## Record length and time step

The record is 5 ns in an 11 ns segment. With 4 ns the slowest setting at the slow corner (setting 0
at 0.35 V, 1.44 GHz) gave only 5 rising crossings and the bench stopped. A 6 ns segment was too
short, because the frequency still moved 0.47% within the record after a band step at slow. Each
bank's time step comes from a short single-setting run of its band 7 at 0.85 V, raised by 5%, and
the drift is read from single-setting runs of the three watched settings.

## Banks above the output range

At the fast corner the banks above 5 GHz cost most of the bench, because their time step is the
shortest, yet band search never reaches them: it counts upwards from setting 0 and stops at the
target. The bench therefore sweeps every bank up to one past the first whose top reaches 3.6 GHz,
and only probes the top setting of the banks above. fmax_ghz still comes from the highest
setting's probe, and swept_banks is printed.

# Oscillator bench run time and the band sweep

One run a setting and a control voltage took 30 to 50 s of CPU with the bank in place, so the 64 settings at two voltages alone would have taken about 30 minutes a corner with three runs at once. Each run now holds one bank and steps the band bits from 0 to 7. The ring settles within about 9 ns after the start-up kick, and within about 6 ns after a band step (0.1% left after 4 ns, 0.01% after 6 ns, bank 0 at typical), so each band is read in the last 4 ns of a 10 ns segment.

The first version stepped the band bits with PWL sources into the kit buffers. At the third edge the transient stopped with a time step too small in the bias cell's start-up transistor (xq_st), at exactly the PWL breakpoint, and moving the schedule by 0.37 ns moved the failure with it. The band inputs are now smooth tanh edges of 50 ps, which set no breakpoints. The kit buffers still drive the ring, so the bits reach it with real edges.

The time step of a run is set from the fastest setting of its bank: the eight runs at 0.85 V go first with a 4 ps step, and the runs at 0.35 and 0.6 V use 50 points a cycle at that bank's measured top.

At the slow corner a band still moved by 0.07 to 0.12% within its record after a step, and the slowest setting (about 1.66 GHz) gave only 6 crossings in 4 ns, so the first slow run stopped at both checks. The record now needs 5 cycles and allows 0.2% between its halves, far below the resolution of any figure that the bench judges.

## Record length and time step

Each band is read 6 ns after its step. The record of a run holds ten periods of the slowest
setting that the run measures, which is band 0 of its bank (or its first band) at its control
voltage. Eight periods of the bank's top were used before, and at ff_wcs band 1 of bank 0 at
0.35 V (1.657 GHz) then gave only 5 rising crossings in 3.58 ns, so the bench stopped there. The
bench now probes band 0 of every swept bank at 0.35 V as well as band 7 at 0.85 V. The bottom
probe sizes the records of the bank's sweeps, since no run of the bank is slower, and the top
probe, raised by 5%, sets the bank's time step. The runs at 0.6 V and at -40 and 125 C take their
record from the measured end of their first band, the latter divided by 1.15 for the drift.

Since vco_buf drives the first divider cell and out_buf, the fast corner's runs at 125 C stopped
at the settling check. With records of seven periods bank 0 at 0.35 V read 0.223% between the
halves of band 3's record, and with ten periods bank 2 at 0.6 V read 0.218%, while neighbouring
bands read -0.19 to +0.09% with no trend. The periods at vco_buf's output repeat in threes and jump
by up to 2 ps, which is the divider cell's kickback. In a hand run of bank 1 at 0.35 V and 125 C the
ring's own outputs moved by 0.07% at most, against 0.14% at the buffer's. The bench now reads the
frequency at the ring's outputs (rp, rn), and the swing and common mode at the buffer's, and keeps
the ten periods.

## Banks above the output range

At the fast corner the banks above 5 GHz cost most of the bench, because their time step is the
shortest, yet band search never reaches them: it counts upwards from setting 0 and stops at the
target. The bench therefore sweeps every bank up to one past the first whose top reaches 3.6 GHz,
and only probes the top setting of the banks above. fmax_ghz still comes from the highest
setting's probe, and swept_banks is printed.

## Tables at -40 and 125 C

The bench writes tuning_cold.csv and tuning_hot.csv beside tuning.csv, in its format. At the
corner's own temperature the file is the corner's table. At the other temperature it holds every
setting whose range from 0.35 to 0.85 V touches 2.7 to 3.7 GHz, their neighbours and the three
watched settings, each at 0.35, 0.6 and 0.85 V. One run a bank and control voltage steps from the
first to the last of these bands. The drift is read at 0.6 V from the two tables, which replaced
the single-setting drift runs, and the CPU of the added runs is printed as
temperature_tables_cpu_s.

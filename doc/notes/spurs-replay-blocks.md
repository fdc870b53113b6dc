# Spur replay: blocks of the corner and the logic's trim

The spur bench measures every block that the reference-rate replay takes at its own corner, in
its own run, and the replay runs the gain and sampler trims of the logic bit for bit.

| Block | What the replay takes | Measured by |
|---|---|---|
| DTC | the delay of each of the 1024 codes, from the 32 coarse settings (codes 0, 32, ..., 992) and the five fine bit weights | one DTC sequence deck of 42 edges in a seeded order: the coarse settings, each fine bit alone above code 512, code 512 twice more, and codes 1023, 31 and 543 as a check of the build |
| PFD and pump | charge per reference cycle against phase error, linear between the points and carried out to half a period by the outer slopes | one charge deck of the pump bench a point, at -40, -8, -2, 0, 2, 8 and 40 ps, at the pump code of the band search and vctrl at lock on the chosen setting |
| bb_sampler | its decision at trim code 16, placed at the replay's own lock point plus the distance between the two measured at the PFD's pins, and the trim step | the phase path wired as in the loop (benches/phase_frame.py) at the bench's pump code and vctrl, searched to about 1 ps, and one sampler deck of codes 8 and 24 |
| oscillator | Kvco at the setting nearest the output frequency | the ring runs of benches/loop_setting.py, shared with the jitter bench |
| filter | the adopted values | none |

The fine array sits on the bridge node, so its error against the coarse step repeats every 32
codes. A table of every 32nd code, linear between its points, has no such error. Built from the
coarse settings and the fine weights, every code carries it, and dtc_fine_error_ps prints its
largest size. dtc_build_error_ps is the largest difference between a check code's own edge and
the build.

The replay's trim (`Calibration` in `model/replay.py`) follows rtl/dtc_cal.sv and rtl/dtc_code.sv
on each falling edge of div_clk. G/N in Q12.18 moves by (r - rbar) / 2^7 on every update after
the 512-cycle settle, the mean of r by (r - rbar) / 2^8, both rounded towards minus infinity as
the arithmetic shifts do, G/N stops at its limits and the trim fails after 1024 updates near one.
samp_trim steps by one code after 31 net decisions in one direction, and the code path rounds
G/N (1 - r) with its dither. The decision of each edge reaches the update two falling edges later,
and the update reaches the code on the edge after that, as in the logic. The foreground trim runs
for 6144 cycles at x = M/2+1 from the preset (the DTC's own gain, raised by 3/32 as the logic
loads it), and G is then carried to the programmed ratio as the logic's rescale does. The
logic's own foreground trim now starts with a larger step that halves as its updates balance, and
ends on convergence. The replay keeps the background step through its fixed foreground, so only
the background trim, in which the spur figure is read, is bit-exact to the logic.

tests/test_dtc_cal.py holds the model to the logic in Icarus over 12,000, 9,000 and 4,000 falling
edges of seeded residues and decisions, G/N, mean, balance, samp_trim, code, bypass and failed
compared on every edge. The sequences drive G/N up and down, samp_trim to both ends, G/N onto its
lower limit until the trim fails, and the code dither. The same test applied to a copy of the logic
with the update's sign inverted or STEP_SHIFT at 4 finds a difference.

## Cost of the pump curve

The first bench put eleven phase errors as copies in one charge deck. It had run for more than
eight minutes of CPU at the slow corner when it was stopped. Copies that switch at different
instants share every time step, so one copy at 0 ps took 11 s and three copies at -2, 0 and 2 ps
took 54 s in one deck. The curve now runs one copy a deck (`charge_points` in benches/pump.py), and
seven points cost about 80 s. The sampler's distance from the lock point needs the whole phase
path, whose 748 devices cost about 15 s of CPU a reference cycle, so it is searched inside one
transient by successive approximation rather than by one deck a point (about 610 s at slow).

## Error of the fine weights

Each fine weight is the delay of 512 + 2^b less that of 512, so the error of the base edge enters
the sum of the fine weights five times. With one edge of code 512 the three check codes, all with
the fine bits full, read 0.42 to 0.70 ps below the build (the DTC deck of the bench of commit
61233c3 at slow, read again after that run was stopped in its pump deck). With code 512 measured three times and
averaged, the largest check error fell to 0.23 ps (slow, schematic, spur bench at x = M/4+1).

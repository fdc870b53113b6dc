# Edge noise of ref_buf, the PFD and the DTC

The jitter bench measures the timing noise of every stage on the reference path at the slow
corner. A transient of the block with its real driver and loads gives each stage's crossing of
vdd/2, the slope there and the swing from where the output stood when the stage before it
crossed. Every switching node of the path (and the DTC's floating x and y) is then held at its
value at that instant through 1 ohm, and .noise gives the noise current into the stage's output.
Two operating points, 10 mV apart on that output, give its drive current and its output
conductance.

The noise charge gathers on the output's capacitance (drive / slope) for the swing's duration, or
for the stage's own settling time where the conductance settles the node sooner. That noise
voltage divided by the slope is the stage's white timing error, sampled once a reference cycle.
The slow part of the current, above its white level, moves the whole window's charge and enters
as slow timing noise. The stages of a block add in power, and the loop shapes the sum as any
timing error at the detector.

| Block | Stages counted |
|---|---|
| ref_buf | ref_n and ref_pfd |
| PFD | both clock-to-Q paths of the flip-flops, the cut gates and the drivers to upb and dn, for the starting and the cut edges |
| DTC, code 512 | the input inverter, the ramp start, x at the receiver's switching point, the receiver and the output mux |
| DTC bypass | the input inverter, the bypass inverter and the output mux |

The shared reset path of the PFD (both_n, late_n) moves both ends of the net charge alike and is
not counted. The DTC's code path counts with the DTC on, its bypass in fallback.

## Noise plots renumbered by op runs

An op run between two noise runs takes a number of the same sequence, so `setplot noise3` no
longer named the second spectrum and the run stopped on a missing plot. The edge runs now select
the spectrum with `setplot previous` right after each noise run, and the reader refuses a
spectrum whose frequencies differ from the others.

## Receiver on the slow ramp

The first estimate let the noise gather over the whole swing of every stage. The DTC's receiver
output swings for about 250 ps at the slow corner because x falls at only 0.31 V/ns, and over
that time its output conductance (8.7 uS on 4.7 fF, a time constant of 270 ps for the noise
power) lets the early noise decay, which cuts the gathering time to about 160 ps. With the
conductance the receiver reads 1.67 ps rms instead of 2.06 ps, and it still sets most of the
DTC's 1.78 ps (hand runs at the slow corner, schematic).

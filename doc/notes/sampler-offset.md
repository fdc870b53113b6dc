# bb_sampler: design, offset and resolution

## Design

bb_sampler decides which of two rising edges came first: ref (pin d, from ref_buf) or div_dtc
(pin clk, from the DTC). Each pin drives a kit inv_2, and an inv_1 behind it charges a 40 fF
cap_cmim, so both edges become ramps of about 250 ps (20 to 80%). A StrongARM stage compares the
two ramps. Its sense clock (ck) is taken from the clk path and rises before either ramp reaches
the threshold of the input pair, so the pair integrates the difference of the two ramps while
both rise, and the side of the earlier ramp discharges first. Two equal ramps differ by their
slope times the edge spacing, so the decision does not depend on a reference voltage or on the
delay of ck. Two inverters pass the sense nodes to a NOR SR latch, which holds the result while
the StrongARM precharges, and a kit buf_2 drives early.

| Port | Direction | Description |
|---|---|---|
| clk | input | div_dtc, the rising edge starts a decision |
| d | input | ref from ref_buf |
| early | output | high when the d edge came before the clk edge, settles within resolve_ns of a rising clk edge and holds until the next one |

The d pin carries 29 fF more than the clk pin (xc3), which matches the edge rate of the ref_buf
inv_4 to that of the DTC output mux2_2. Without it the offset was beyond 12 ps.

## Offset

The spacing of a pair of edges is t(clk) - t(d), both taken where the pin crosses vdd/2. An
ideal sampler gives early = 1 for every positive spacing. The offset is the spacing at which
early changes, so a positive offset means clk must lag d by that much before early goes high.
The specification's limit is 3 ps in magnitude at every corner.

The sampler testbench drives d through inv_2 and inv_4 with 10 fF of wire, as ref_buf does, and
clk through inv_1, inv_2 and a mux2_2 with 10 fF of wire and the clock pin of a dfrbp_1 for the
PFD. early drives 10 fF and the D pin of a dfrbp_1. Each copy first gets an edge pair 300 ps
apart that presets early to the value opposite the one expected, then the test pair 4 ns
later. The test cycle is shorter than the 8 ns reference period to save simulation time, which
is allowed because the sampler holds no state but its latch.

A sweep of nine copies from -150 to +150 ps brackets the change of early, and runs of nine
copies spread evenly inside the bracket narrow it to 0.25 ps or less (four runs at most). The
spacing of every copy is measured on the pins, not taken from the sources. The skew between the
two driver chains changes by up to 1 ps with the spacing, so each run aims its copies with the
skew seen in the run before. offset_ps is the
middle of the last bracket. The crossings are interpolated on a time step of 10 ps at most, and
repeated runs with 2 ps and 10 ps steps moved the measured spacings by up to 0.2 ps.

## Resolution

A last run places two pairs of copies 0.25 ps either side of the offset, outside the last
bracket, one copy of each pair preset to 0 and the other to 1. Both copies of a pair must take
the same decision, which shows that the last decision moves the threshold by less than 0.25 ps.
resolve_ns is the largest delay from clk to early (both at vdd/2) of the copies that changed. The
specification's limit is 2 ns.

Copies closer than the bracket can follow their preset. At the fast corner a pair 0.06 ps from
the offset did, which is within the 0.2 ps accuracy of the measured spacings.

## Results

Sampler testbench through signoff at each corner, schematic with estimated wire loads and
without mismatch.

| Corner | offset_ps | resolve_ns | Supply power (uW) |
|---|---|---|---|
| typ | -0.38 | 0.71 | 96 |
| slow | 1.50 | 1.06 | 83 |
| fast | -1.53 | 0.48 | 119 |

The same testbench was run once by hand at two crossings.

| Crossing | offset_ps | resolve_ns | Supply power (uW) |
|---|---|---|---|
| fast process, 1.14 V, 125 C | -2.24 | 0.60 | 97 |
| slow process, 1.14 V, -40 C | 2.60 | 1.18 | 77 |

The run at the cold crossing then failed on the output buffer (see the out_buf note on the cold
crossing), so it exited non-zero after printing the sampler figures.

Mismatch has not been simulated. The input pair (4 um by 0.26 um) and the ramp capacitors are
sized for matching, but the random part of the offset is not in these figures.

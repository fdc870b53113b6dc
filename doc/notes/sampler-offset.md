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
| clk | input | div_dtc from the DTC's output gate, which also drives the PFD. The rising edge starts a decision |
| d | input | ref_bbs from ref_buf, an inv_4 matched to the one that drives the PFD |
| early | output | high when the d edge came before the clk edge, settles within resolve_ns of a rising clk edge and holds until the next one |

Both pins carry the same load. The sampler and the PFD see the same two edge rates, so no
capacitor matches them at the sampler alone (bb_sampler: slew-matching capacitor on d).

## Offset

The spacing of a pair of edges is t(clk) - t(d), both taken where the pin crosses vdd/2. An
ideal sampler gives early = 1 for every positive spacing. The offset is the spacing at which
early changes, so a positive offset means clk must lag d by that much before early goes high.

This is the offset between the sampler's own pins, not its distance from the pump's lock point.
The PFD sees the same two edges, so the figure that sets the trim's job, and that the plan's 3 ps
budget for the sampler's offset stands for, is that distance. The model bench measures it at the
PFD's pins with ref_buf, the DTC, PFD, pump and sampler wired as in the loop: 0.18 ps at typ,
-1.58 ps at slow and -1.00 ps at fast, with the lock point 23.9, 33.9 and 20.4 ps inside the
trim's reach (figures sampler_offset_ps and sampler_reach_margin_ps, row sampler_reach, signoff
sim at each corner, schematic sampler, extracted DTC).

The sampler testbench drives d through inv_2 and inv_4 with 10 fF of wire, as ref_buf does. clk
comes from the DTC's receiver and output gate with bypass low: inv_1 and inv_2 as xi8 and xi9, a
nand2_2 as sel1 with its other input high, and the nand2_2 of xi13, whose other input is a
nand2_1 output held high as sel2. clk carries 10 fF of wire and the clock pin of a dfrbp_1 for
the PFD. early drives 10 fF and the D pin of a dfrbp_1. Each copy first gets an edge pair 300 ps
apart that presets early to the value opposite the one expected, then the test pair 4 ns later.
The test cycle is shorter than the 8 ns reference period to save simulation time, which is
allowed because the sampler holds no state but its latch.

A sweep of nine copies from -150 to +150 ps brackets the change of early, and runs of nine
copies spread evenly inside the bracket narrow it to 0.25 ps or less (four runs at most). The
spacing of every copy is measured on the pins, not taken from the sources. The skew between the
two driver chains changes by up to 1 ps with the spacing, so each run aims its copies with the
skew seen in the run before. offset_ps is the middle of the last bracket. The crossings are
interpolated on a time step of 10 ps at most, and repeated runs with 2 ps and 10 ps steps moved
the measured spacings by up to 0.2 ps.

## Resolution

A last run places two pairs of copies 0.25 ps either side of the offset, outside the last
bracket, one copy of each pair preset to 0 and the other to 1. Both copies of a pair must take
the same decision, which shows that the last decision moves the threshold by less than 0.25 ps.
resolve_ns is the largest delay from clk to early (both at vdd/2) of the copies that changed. The
specification's limit is 2 ns.

Copies closer than the bracket can follow their preset. At the fast corner a pair 0.06 ps from
the offset did, which is within the 0.2 ps accuracy of the measured spacings.

## Results

Sampler testbench, signoff sim at each corner, schematic sampler with estimated wire loads and
the DTC's output gate from kit cells, without mismatch.

| Corner | offset_ps | resolve_ns | Supply power (uW) |
|---|---|---|---|
| typ | -18.82 | 0.75 | 115 |
| slow | -25.74 | 1.12 | 102 |
| fast | -12.98 | 0.53 | 140 |

Mismatch has not been simulated. The input pair (4 um by 0.26 um) and the ramp capacitors are
sized for matching, but the random part of the offset is not in these figures.

# dtc: design and measurement

## Design

The DTC delays the rising edge of div_clk by D0 plus code times one LSB. The delay is made on
three loaded nodes in series: a fine node and two coarse nodes, a and b. Each node is a NAND of
the common arm signal and the previous node's output, with a 4.9 kohm rppd (600 ohm on the fine
node) in series with the nmos stack. On the rising input edge each node falls through its
resistor into its load, and a receiver inverter passes the edge on. Because the resistor is about
twenty times the stack's resistance, the added delay follows rppd times cap_cmim over corners,
not the MOS drive.

On the falling input edge arm resets all three nodes at once through their wide pmos devices,
rather than letting the falling edge ripple through the nodes, so the nodes are back at vdd
about when the flip-flops in the logic launch the next code. The cell holds no register. A load switch that turns on can only pull its
node towards vdd, where the node already sits, so a code change in the low phase cannot make a
runt pulse.

A load cell is a cap_cmim from the node to a bottom plate and a pmos switch from the bottom plate
to vdd. With the switch on the cap loads the node; with it off the bottom plate floats and only
the switch's junction is seen through the cap. The switch drivers are kit inverters.

| Bit | Cells | Node |
|---|---|---|
| c9 | 16 coarse | a |
| c8, c7, c6, c5 | 8, 4, 2, 1 coarse | b |
| c4, c3, c2, c1, c0 | 16, 8, 4, 2, 1 fine | fine |

The top five bits switch binary-weighted groups of unary cells, so there is no thermometer
decoder. Node a only ever holds all or none of its cells, so its bow does not reach the transfer.
Node b carries one dummy cell, always off, to give it node a's load. A coarse cell is 9 fF
(2.4 um square) with a 1 um switch. A fine cell is a 1.2 um square with a 0.25 um switch on a node
of one eighth the impedance, where 32 fine cells equal one coarse cell. A fixed 16 um cap_cmim on
the fine node keeps its time constant at code 0 near that of the coarse nodes, so that the fine
and coarse steps keep their ratio over corners.

bypass selects the short path (one inverter after the input stage) in a NAND-NAND mux. The delay
nodes keep running in bypass.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| in | input | div_clk, rising edge timed |
| out | output | delayed edge to the PFD flip-flop clock and the sampler clock |
| c0 to c9 | input | code, c0 the LSB, launched on the falling edge of div_clk |
| bypass | input | high selects the short path |

The code, bypass and p must be stable from the rising edge of in until the DTC's output edge, so
the falling edge of div_clk must come 0.3 ns or more after D0 plus the span in use. At code 1023
the slow corner gives about 2.55 ns.

## Measurement

The testbench (benches/dtc.py) drives in from a 125 MHz pulse with 50 ps edges through 50 ohm and
two kit inverters, with a high time of 3 ns. out drives a sg13g2_dfrbp_1 clock pin, a
sg13g2_inv_2 and 10 fF of wire. Each rising edge at out is paired with the rising edge at in that
it follows, and its delay at vdd/2 is taken against the code launched for it. A missing, doubled
or early output edge fails the run.

Every bit is driven by a sg13g2_buf_2 behind a sg13g2_or2_1. Codes 0 and 1023 come from one kit
sg13g2_dfrbp_1, clocked on the falling edge of in, whose output feeds one input of every OR gate.
Its clock line carries 30 fF for the clock pins of the other code flip-flops. Every other code
comes from PWL sources through 200 ohm into the other OR inputs, 200 ps after the falling edge of
the source clock, while the flip-flop output is low. bypass comes from a PWL source through
200 ohm and a sg13g2_buf_2.

One transient runs per corner, with a new code on every edge after two warm-up edges at code 0.

| Edges | Codes | Used for |
|---|---|---|
| 4 | 0, 0, 1023, 1023 | static delays of 0 and 1023, from the second edge of each pair |
| 6 | 0 and 1023 alternating | alt_error_ps |
| 42 | the sweep, in a seeded random order | inl_ps |
| 2 | 1023 with bypass high | bypass_ps |

The sweep holds every coarse setting with the fine bits clear (32 to 992 in steps of 32, which
includes c5 to c9 alone), each fine bit alone at mid-scale (513, 514, 516, 520, 528), the fine
bits full at four coarse settings (31, 511, 543, 991) and two seeded random codes (332, 971).
The order puts each code after an unrelated one, as the residue does in the loop. Between these
codes the delay follows the load of each node smoothly, so without mismatch the largest deviation
falls on a measured code. With mismatch, the fine cells of a code that is not measured can add to
the deviation of the nearest coarse setting.

| Figure | Meaning |
|---|---|
| d0_ps | delay at code 0 |
| span_ps | delay at code 1023 less the delay at code 0 |
| lsb_ps | span over 1023 |
| inl_ps | largest distance from the line through codes 0 and 1023 |
| inl_code | code where inl_ps was found |
| alt_error_ps | largest difference between an alternating edge and the static delay of its own code |
| bypass_ps | delay with bypass high |
| power_uw | dtc supply power over one cycle, the largest of codes 0, 1023 and the alternation |

The specification's limits are inl_ps of 4 or less (also at each of ten mismatch samples at
typical) and span_ps of 714 or more, at every corner.

In a mismatch sample signoff sets SIGNOFF_SEED and writes the kit's mismatch model sections into
the header. The testbench checks that both agree and then leaves out the alternation and bypass
edges, so it prints d0_ps, span_ps, lsb_ps, inl_ps and inl_code only. The DUT is the first
instance in the deck, so that its mismatch draws do not depend on the stimulus, and a deck from
`delays` sees the same mismatch as the sweep for the same seed.

The loop bench takes D0 and the LSB from `delays(c, folder, codes)`, which measures any list of
codes in one transient with the same drivers and load.

## Results

Schematic, from `signoff sim signoff/gaitsynth.toml dtc --corner NAME --samples 0`.

| Corner | d0_ps | span_ps | lsb_ps | inl_ps | inl_code | alt_error_ps | bypass_ps | power_uw |
|---|---|---|---|---|---|---|---|---|
| typ | 939.5 | 1039.8 | 1.017 | 11.59 | 160 | 1.56 | 199.8 | 229 |
| slow | 1213.5 | 1333.4 | 1.303 | 15.53 | 224 | 1.69 | 279.5 | 211 |
| fast | 734.0 | 803.0 | 0.785 | 6.67 | 224 | 1.37 | 147.2 | 247 |

A corner takes 5.3 to 6.0 minutes of CPU on a busy machine, and a mismatch sample 4.4 to 5.2.
The latest output edge at the slow corner comes 2.55 ns after the input edge.

Mismatch samples at typical, from `signoff sim signoff/gaitsynth.toml dtc --corner typ --samples 2`.

| Seed | d0_ps | span_ps | inl_ps | inl_code | CPU |
|---|---|---|---|---|---|
| 1 | 939.4 | 1047.7 | 13.26 | 640 | 5.2 min |
| 2 | 933.5 | 1038.1 | 14.80 | 608 | 4.4 min |

A `delays` deck with seed 1 gave 939.41 ps and 1986.82 ps for codes 0 and 1023, against
939.40 ps and 1987.06 ps in the sample's own deck and 1979.3 ps at code 1023 without mismatch.

The integral nonlinearity misses the specification's 4 ps at every corner and in both samples.
The bow of node b sets most of it (see the bow note). The history effect of the off cells adds
about 2 ps, because every sweep edge follows another code while the end points come from held
codes. With the sweep in rising order the deviation at code 256 was 8.96 ps at typical, against
11.26 ps in the random order, and the earlier testbench, whose sweep ran in nearly rising order,
gave 10.37 ps. The alternation error depends on the code drivers as well (see the history note).

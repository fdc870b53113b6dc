# dtc: design and measurement

## Design

The DTC delays the rising edge of div_clk by D0 plus code times one step. The delay is made on one
ramp node, x. At the rising edge a constant current starts to discharge x from a start voltage
that the code has set, and a small inverter detects x crossing its threshold. Every code starts
the same ramp at a different height, so x passes the threshold with the same slope at every code
and the receiver adds the same delay to each. The transfer follows the start voltage, which is a
ratio of cap_cmim units and vdd.

x carries 31 coarse units (1.6 um square cap_cmim) and a fixed 9 um cap_cmim. A fine array of 31
units sits on a bridge node, y, joined to x by one bridge capacitor, so that a fine unit moves x
by one thirty-second of a coarse unit. The units are grouped in binary weights with no decoder.

| Bit | Units | Node | Plate driver |
|---|---|---|---|
| c9, c8, c7, c6, c5 | 16, 8, 4, 2, 1 | x | sg13g2_inv_16, _8, _4, _2, _1 |
| c4, c3, c2, c1, c0 | 16, 8, 4, 2, 1 | y | sg13g2_inv_16, _8, _4, _2, _1 |

Each plate driver is as wide as its group, so that every unit sees the same source resistance
while the ramp's displacement current flows through it.

The cycle runs as follows:

1. At the falling edge of in, wide pmos devices hold x and y at vdd and every plate returns high.
2. About 1 ns later (four sg13g2_dlygate4sd3_1) the pmos devices turn off and the plates of the
   bits that are low fall. x and y float, so x ends at vdd less the code's share of the DAC,
   whenever in the low phase the code bits arrive.
3. At the rising edge the ramp current is steered from vdd into x.
4. When the receiver has switched, the current is steered back to vdd, and x stays below the
   threshold until the next falling edge.

The current source (16 um by 1 um nmos, rppd degeneration) is always on and mirrors a one-eighth
replica whose current a rppd sets from vdd. Steering, rather than switching, keeps the source and
its bias still at the start of the ramp, and steering back after the crossing keeps the source in
saturation, so no event at a code-dependent time reaches the bias of the next edge. The step is
vdd times the unit capacitance over 32 times the current, so it follows rppd times cap_cmim and
(vdd - Vgs)/vdd over corners.

bypass selects the short path (one inverter after the input) in a NAND-NAND mux. The ramp keeps
running in bypass.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| in | input | div_clk, rising edge timed |
| out | output | delayed edge to the PFD flip-flop clock and the sampler clock |
| c0 to c9 | input | code, c0 the LSB, launched on the falling edge of div_clk |
| bypass | input | high selects the short path |

The code and bypass must be stable from the rising edge of in until the DTC's output edge and
must settle before the next rising edge. The latest output edge must come 0.3 ns or more before
div_clk falls.

## Measurement

The testbench (benches/dtc.py) drives in from a 125 MHz pulse with 50 ps edges and a 2.9 ns high
time through 50 ohm and two kit inverters. out drives a sg13g2_dfrbp_1 clock pin, a sg13g2_inv_2
and 10 fF of wire. Each rising edge at out is paired with the rising edge at in that it follows,
and its delay at vdd/2 is taken against the code launched for it. A missing, doubled or early
output edge fails the run.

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

| Figure | Meaning |
|---|---|
| d0_ns | delay at code 0 |
| span_ps | delay at code 1023 less the delay at code 0 |
| step_ps | span over 1023 |
| inl_ps | largest distance from the line through codes 0 and 1023 |
| inl_code | code where inl_ps was found |
| latest_margin_ns | smallest time from an output edge to the falling edge of in that follows, bypass edges left out |
| alt_error_ps | largest difference between an alternating edge and the static delay of its own code |
| bypass_ps | delay with bypass high |
| power_uw | dtc supply power over one cycle, the largest of codes 0, 1023 and the alternation |

In a mismatch sample signoff sets SIGNOFF_SEED and writes the kit's mismatch model sections into
the header. The testbench checks that both agree and then leaves out the alternation and bypass
edges. The DUT is the first instance in the deck, so that its mismatch draws do not depend on the
stimulus.

Other scripts measure the DTC through the same drivers and load:

| Function | Returns |
|---|---|
| `delays(c, folder, codes)` | delay in seconds of each code in the list, one edge each |
| `measure_table(c, folder)` | codes 0, 32, ..., 992 and 1023 in rising order, and their delays in seconds |

## Results

Schematic, from `signoff sim signoff/gaitsynth.toml dtc --corner NAME --samples 0 -j 1`.

| Corner | d0_ns | span_ps | step_ps | inl_ps | inl_code | latest_margin_ns | alt_error_ps | bypass_ps | power_uw |
|---|---|---|---|---|---|---|---|---|---|
| typ | 0.842 | 989.5 | 0.967 | 0.46 | 448 | 1.073 | 0.10 | 179.1 | 348 |
| slow | 1.125 | 1272.0 | 1.243 | 0.48 | 511 | 0.509 | 0.29 | 250.7 | 284 |
| fast | 0.638 | 764.7 | 0.748 | 0.50 | 736 | 1.500 | 0.04 | 131.4 | 430 |

The span spreads by 1.66 from fast to slow. A corner took 13 to 14 minutes of wall time on a
loaded machine, where the loaded-node DTC took 5 to 6 minutes of CPU.

Mismatch samples at typical, from `python3 benches/dtc.py` with SIGNOFF_SEED set and the header
that signoff writes for a sample. Seeds 3 to 10 have not been run.

| Seed | d0_ns | span_ps | step_ps | inl_ps | inl_code |
|---|---|---|---|---|---|
| 1 | 0.866 | 987.9 | 0.966 | 1.26 | 768 |
| 2 | 0.842 | 984.8 | 0.963 | 0.80 | 384 |

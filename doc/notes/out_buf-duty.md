# out_buf: design and duty cycle

## Design

out_buf turns the differential CML clock from vco_buf into the CMOS clock at clk_out. The clock
reaches a resistor-loaded nmos preamplifier through 96 fF cap_cmim capacitors, and 20 kohm rppd
resistors hold its gates at gbias, about two thirds of vdd, so its operating point does not depend
on vco_buf's common mode. The preamplifier drives an nmos pair with a pmos mirror load and a
360 uA tail, both tails mirrored from one rppd reference, which gives a single-ended swing on amp. A
96 fF cap_cmim couples amp into an inv_4 that a 20 kohm rppd holds at its own trip point. The
coupling removes the offset of the pair and its dependence on the input common mode, so the
crossings on the coupled node sit at the trip point of the stage that first squares the signal,
and the duty stays near 50%. An inv_4, inv_4, inv_8, inv_16 taper drives the pin.

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | CML clock from vco_buf, 300 mVppd or more, ac coupled |
| out | output | CMOS clock, 2.8 to 3.6 GHz into 100 fF |

The tail and the mirror are wide so that the pair stays saturated at 1.14 V. Note that the
self-biased stage draws crowbar current all the time.

## Measurement

The out_buf testbench (benches/outbuf.py) drives the buffer the way the chip does: the ring's
outputs are stood in for by sine sources at vdd_osc - 0.175 V and 0.15 V a side through the ring's
830 ohm load and 150 fF, into vco_buf biased by the bias cell, and vco_buf also drives the first
divider cell's clock pairs (10, 10, 5 and 5 um on each side). out carries 100 fF. After 8 ns the
testbench counts the 24 cycles that reach both 10% and 90% of vdd (toggles, and swing_ok when all
do), the duty at vdd/2 over whole cycles, and the buffer's mean supply current. A row's
temperature reaches it as SIGNOFF_TEMP. The figures at each corner are in the note on the cold
crossing.

The sampler testbench also measures the buffer. It drives each input through 500 ohm with 10 fF of
wire from sine sources of 300 mVppd, the smallest swing allowed, at 2.8 and 3.6 GHz and at common
modes of 0.65, 0.75 and 0.85 V, each case a copy of its own. out is loaded with 100 fF. After 10
ns of settling, the duty is the high time at vdd/2 over the period, averaged over the whole cycles
of the next 7 ns. outbuf_mw is the supply power of the 3.6 GHz copy at 0.65 V common mode over
whole cycles. The specification's limits are a duty of 45 to 55% at 3.6 GHz and 2.5 mW at typical.

## Results

Sampler testbench through signoff at each corner, schematic with estimated wire loads, taken
before the input coupling and the preamplifier were added.

| Corner | duty_pct_min | duty_pct_max | outbuf_mw |
|---|---|---|---|
| typ | 49.19 | 49.85 | 1.79 |
| slow | 49.26 | 50.60 | 1.42 |
| fast | 49.76 | 50.26 | 2.16 |

The figures cover both frequencies and the three common modes. At fast process, 1.14 V and
125 C the duty was 50.1 to 50.9% and the power 1.82 mW. At slow process, 1.14 V and -40 C that
version failed at 3.6 GHz (see the note on the cold crossing).

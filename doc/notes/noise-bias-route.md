# Bias noise into the ring

The ring's tail currents are all mirrored from the 100 uA that the bias cell drives into the
ring's ibias pin. The reference diode (xn_ref) sits on ibias, and the gates of every mirror that
copies it sit on ibias_f, behind an RC filter inside ring_vco. Any noise left on ibias_f moves the
frequency. The jitter bench measures this route in two parts, both on its ring deck at the chosen
setting:

| Part | How | Deck |
|---|---|---|
| Noise voltage on ibias_f (V^2/Hz) | one .noise with v(xring.ibias_f) as output, bias cell, reference diode and filter all in the deck | vctrl 0.6 V |
| Frequency gain from ibias_f (Hz/V) | two frequency runs, the second with 2 uA more into ibias; the change of frequency over the change of the mean level of ibias_f over the counted cycles | each vctrl at which the loop is budgeted |

The product is a frequency noise, which the loop shapes as the ring's own noise. Because the noise
is taken behind the filter, the filter's pole and the resistor's own noise are both counted. The
gain must rise with the added current on both counts, the gate level and the frequency, or the
bench stops. A ring_vco without a node ibias_f stops the bench before its first run, since the
route can't be taken where the ring sees it.

## Why not the current into ibias

The bench first took the noise current from the bias cell's ib_vco output into the ring's ibias
pin, through a zero-volt source, times the ring's frequency gain from that current at DC. At the
slow corner (setting 41, 2.95 GHz) the gain was 4.75 MHz/uA and the noise 31.5 pA/rtHz at 1 MHz,
so the bias route alone gave about -79.5 dBc/Hz at 1 MHz before the loop, as much as the ring
itself, and 9.74 ps of the jitter at vctrl 0.85 V.

ngspice's per-device noise summary at 1 MHz shows where that current comes from. It is mostly
channel thermal noise, not flicker: the error amplifier of the bias core (xn_in1 and xn_in2, a
weak-inversion pair on 3.1 uA, and their loads xp_ld1 and xp_ld2) and the core's unit source xp_b,
each 11 to 13 pA/rtHz, reach the gate line of every mirror, and xp_vco copies eight units of it.
The amplifier's band, set by xc_gate, passes that noise well above the loop's crossover.

A DC gain from the reference current can't credit a filter between the reference diode and the
mirrors, so the route is now taken at the filtered gate line. On the ring of the first filter
attempt (100 kohm rppd and a 40 x 40 um cap_cmim, run by hand at the slow corner, setting 41) the
bench's .noise gives 27.9 nV/rtHz at 1 MHz on ibias_f, as the record of that attempt does.

# Bias noise into the ring

The ring's tail currents are all mirrored from the 100 uA that the bias cell drives into the
ring's ibias pin, so any noise on that current moves the frequency. The jitter bench measures it
in two parts, both on the ring deck at the chosen setting and vctrl 0.6 V:

- the noise current from the bias cell's ib_vco output into the ring's ibias pin, by .noise on a
  zero-volt source between them (read through a unity transresistance),
- the ring's frequency gain from that current, from one more frequency run with 2 uA added into
  ibias.

The product is a frequency noise, which the loop shapes as the ring's own noise. At the slow corner
(setting 41, 2.95 GHz) the gain is 4.75 MHz/uA and the noise is 31.5 pA/rtHz at 1 MHz, so the
bias route alone gives about -79.5 dBc/Hz at 1 MHz before the loop, as much as the ring itself.

The per-device sources of ngspice's .noise (the summary of each device at 1 MHz) show where the
31.5 pA/rtHz comes from. It is mostly channel thermal noise, not flicker: the error amplifier of
the bias core (xn_in1 and xn_in2, a weak-inversion pair on 3.1 uA, and their loads xp_ld1 and
xp_ld2) and the core's unit source xp_b, each 11 to 13 pA/rtHz, reach the gate line of every
mirror, and xp_vco copies eight units of it. The amplifier's band, set by xc_gate, is wide enough
to pass that noise well above the loop's crossover.

A DC gain from the reference current cannot credit a filter between the bias cell and the ring's
mirrors. Where such a filter is tried, the noise must be taken at the mirror gate behind it, with
the gain per volt there.

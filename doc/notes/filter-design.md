# Loop filter for the measured loop gain

The filter is designed for one loop gain, Icp_eff Kvco / N = 2500 A Hz/V (DESIGN_GAIN in
`model/pump_code.py`), which the pump code holds at every corner and division ratio. Icp_eff is the
small-signal gain of the PFD and pump near lock, so the filter no longer assumes the nominal Icp.

| Element | Value | Device |
|---|---|---|
| R1 | 4.96 kOhm | rppd, 2 um by 38.15 um |
| C1 | 70 pF | four cap_cmim plates of 108 um |
| C2 | 2.25 pF | cap_cmim, 38.73 um |
| R3 | 4 kOhm | rppd, 2 um by 30.77 um |
| C3 | 0.75 pF | cap_cmim of 22.14 um (0.735 pF) and the ring's vctrl pin with its route (15 fF) |

`model/loopgain.py` solves the whole ladder, with C3 loading C2 and the half-period delay of the
sampled phase detector. The filter was checked over the loop gain at 0.9, 1.0 and 1.1 of its design
value and over every pairing of rppd and cap_cmim at 0.9, 1.0 and 1.1 of typical, which covers the
kit's wcs and bcs corners (rppd 286 and 234 Ohm/sq, cap_cmim 1.1 and 0.9 of 1.5 fF/um2).

| Case | Crossover (MHz) | Phase margin (deg) |
|---|---|---|
| Design gain, typical passives | 1.91 | 62.0 |
| Lowest crossover (gain 0.9, R 0.9, C 1.1) | 1.58 | |
| Highest crossover (gain 1.1, R 1.1, C 0.9) | 2.28 | |
| Lowest margin over the 27 cases | | 60.3 |

The loop gain can spread by 20% instead of 10% before the crossover leaves 2 MHz +-30%: over the
same passive corners it then lies between 1.42 and 2.47 MHz with 59.4 degrees or more.

The first cut (R1 11 kOhm, C1 40 pF, C2 1.3 pF, R3 10 kOhm, C3 0.4 pF) was sized for 50 uA and
24 MHz/V at the nominal Icp, so with the measured PFD gain of about twice Icp it crossed near
4 MHz.

The API for the model is `open_loop(f, icp_eff, kvco, n, r1, c1, c2, r3, c3)`, with `crossover`,
`phase_margin` and `response` taking the same arguments and `spread(design_gain, filter)` giving
the lowest and highest crossover and the lowest margin. `ADOPTED` holds the values above.

# dtc: no operating point at slow_cold

At the crossing slow_cold (ss, 1.14 V, -40 C, wcs passives) the DTC testbench stopped in its
operating point with NaN on every node. The fault was in the testbench, not in the DTC.

## Cause

The testbench finds its operating point with the input clock low. In that phase the ramp node x
and the bridge node y have no DC path. The reset pmos and the steering nmos are off, and the
receiver gates and the capacitors draw no DC current, so only leakage ties the nodes down. Each
node also carries 32 kit MIM capacitors, and the kit's model puts 55 mOhm in series with every
one. The row of x in the matrix therefore holds about 580 S that cancel against the capacitors'
inner nodes, beside a few pS of leakage, and the node's DC voltage is solved with an error of
about 580 S times the machine epsilon divided by the leakage. At -40 C that error is volts, the
Newton iteration runs away, and every node is NaN after the first iteration. ngspice names
xdut.inb only because it is the first node of its list. The .nodeset on x and y is released after
the first iterations, so it did not help, and neither did gmin or source stepping.

The same error shows without the DTC. A node tied to 1.14 V through one resistor and loaded by 32
branches of 55 mOhm and a capacitor to ground has the operating points below (ideal elements and
kit cap_cmim give the same figures, -40 C).

| Tie resistor | Operating point of the node |
|---|---|
| 1e10 Ohm | 1.1401 V |
| 1e11 Ohm | 1.1452 V |
| 1e12 Ohm | 1.1711 V |
| 1e13 Ohm | 1.7827 V |
| 1e15 Ohm | -0.0229 V |

The runs below were made on a copy of the testbench's deck with the DTC alone and its inputs
held low by DC sources, at slow_cold unless stated. Each was an operating point in ngspice.

| Run | Result |
|---|---|
| as it stands | NaN on every node after one Newton iteration |
| tt, typical passives, -40 C, 1.14 V | fails |
| ss, wcs passives, -20 C, 1.14 V | fails |
| ss, wcs passives, 27 C, 1.14 V | converges |
| ss, wcs passives, -40 C, 1.2 V | converges |
| a kit inverter, an rppd or a cap_cmim alone | converges |
| every cap_cmim removed | converges |
| any one group of cap_cmim removed (x units, y units, fixed load, bridge, bias hold) | fails |
| copy of the kit's capacitor model with its series resistor at 0.55 Ohm or more | converges |
| 1e12 Ohm from every node to ground (rshunt) | converges |
| 1e14 Ohm from every node to ground | fails |
| KLU, a pivot tolerance of 1e-20, or gmin of 1 nS | fails |
| transient operating point with .ic on x at 1.14 V | converges |

With the capacitors removed, 10 fA injected into x moved it by 2.97 mV, so x sees 3.4 pS at its
operating point at -40 C, against 150 pS at 27 C. The warnings that the degeneration rppd sees
more than its model's vmax come from the Newton steps, and the working crossings show them too.

The ramp and bridge nodes are dynamic by design. The DTC resets them to vdd after every falling
edge of its input, so the circuit needs no change.

## Fix

The testbench now holds x and y at vdd through the transient operating point with `.ic`, which
is the level that the DTC's own reset gives them (the loop bench does the same). Two warm-up
edges come before any measured edge, so the start level does not reach the figures. At typical
(`signoff sim signoff/gaitsynth.toml dtc --corner typ --samples 0`, schematic) the testbench of
commit c285e4c and the one with `.ic` (commit f636d38) gave the figures below, and no code's
delay moved by more than 0.023 ps. The testbench then ran through at slow_cold.

| Figure | Nodeset | .ic |
|---|---|---|
| inl_ps | 0.462 | 0.467 |
| span_ps | 989.53 | 989.53 |
| step_ps | 0.96728 | 0.96729 |
| latest_margin_ns | 1.073 | 1.073 |
| d0_ns | 0.84244 | 0.84243 |
| power_uw | 348.06 | 348.05 |

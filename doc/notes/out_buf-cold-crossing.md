# out_buf: no output at 3.6 GHz, slow process and -40 C

At slow process, 1.14 V and -40 C the buffer stopped toggling at 3.6 GHz. The case was first seen
with the sampler testbench (sine sources at 0.65 V common mode) and was then reproduced behind
vco_buf with the out_buf testbench, where out never reached full swing in 24 cycles.

## Cause

vco_buf's source followers put its outputs at about 0.61 V common mode at this crossing, lower
than the 0.65 V assumed for the input pair. With the pair's gates there the tail sat at 0.03 to
0.04 V, deep in triode, and the pair gave amp a swing of 0.4 Vpp. The self-biased inv_4 sits at
its own trip point, where both devices have little overdrive at -40 C, and its gain at 3.6 GHz was
about 1 (0.37 Vpp in, 0.37 Vpp out). The taper then shrank and shifted the swing until the inv_16
no longer switched.

Coupling the inputs onto a fixed gate bias was tried once before against the sine sources and did
not change the result, because the tail current was not the only limit.

## First fix and what it missed

The inputs were coupled through 96 fF cap_cmim capacitors onto gbias, a divider of vdd (about two
thirds of vdd, 0.76 V at 1.14 V). The tail then kept 0.09 to 0.11 V and amp swung 0.18 to 0.74 V.
With vco_buf loaded by one 10 um divider pair the testbench gave 47.88% at this crossing and
49.33 / 51.79 / 50.02% at typ / slow / fast. A higher gbias (0.80 V and 0.86 V) gave the tail more
room but moved the duty at this crossing to 46.9% and 45.1%.

The testbench was then given the real load of the first divider cell on vco_buf, clock pairs of
10, 10, 5 and 5 um on each side. vco_buf's swing at 3.6 GHz fell to about 0.2 Vppd at slow and
0.26 Vppd at slow, -40 C (its own limit is 300 mVppd), and the buffer toggled in 13 and 3 of 24
cycles. With sine sources of 300 mVppd through 500 ohm it also stopped at this crossing.

## Fix

A resistor-loaded nmos pair (8 um, about 260 uA from the same diode, 2.2 k rppd loads) now comes
between the coupling and the mirror stage. It gives a gain near 2 at 3.6 GHz, and its outputs
near 0.85 V keep the mirror stage's tail saturated. The buffer draws about 0.35 mA more.

## Results

out_buf testbench through signoff (`signoff sim build/work/divider/cfg.toml outbuf`), schematic
with estimated wire loads, vco_buf and bias as transistors, the first divider cell's clock pairs on
vco_buf, 3.6 GHz, 100 fF load.

| Run | toggles (of 24) | duty_pct | ma |
|---|---|---|---|
| typ | 24 | 49.38 | 2.01 |
| slow | 24 | 52.98 | 1.63 |
| fast | 24 | 49.90 | 2.34 |
| slow, -40 C | 24 | 47.12 | 1.65 |

The supply power at typical is 2.41 mW against the 2.5 mW limit.

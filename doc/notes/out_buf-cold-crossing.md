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
not change the result, because the tail current was not the only limit at that common mode. Behind
vco_buf both limits count, so a change that mends only the first stage must be checked at the
crossing with the real driver.

## Fix

The pair's gates now take the clock through 96 fF cap_cmim capacitors onto gbias, a divider of
vdd (about 0.66 of vdd, 0.76 V at 1.14 V) held by 20 kohm rppd resistors. The tail then keeps
0.09 to 0.11 V across it at this crossing and the pair delivers its full 360 uA, so amp swings
0.18 to 0.74 V and the first inverter is driven well past its trip point. The gate bias no longer
depends on vco_buf, so the 0.61 to 0.73 V spread of its common mode over the corners drops out.

A higher gbias (0.80 V and 0.86 V) gave the tail more room but moved the duty at this crossing to
46.9% and 45.1%, and 0.72 V left the tail at 0.07 V. 0.76 V was kept.

## Results

out_buf testbench through signoff (`signoff sim build/work/divider/cfg.toml outbuf`), schematic
with estimated wire loads, vco_buf and bias as transistors, 3.6 GHz, 100 fF load.

| Run | toggles (of 24) | duty_pct | ma |
|---|---|---|---|
| typ | 24 | 49.33 | 1.67 |
| slow | 24 | 51.79 | 1.37 |
| fast | 24 | 50.02 | 1.93 |
| slow, -40 C | 24 | 47.88 | 1.34 |

Before the fix the same testbench gave no full-swing cycle at slow, -40 C.

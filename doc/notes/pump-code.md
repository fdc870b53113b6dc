# Pump current code

The pump current is set by a 7-bit binary-weighted code, icp[6:0]. Each bit switches 2^k source
units and 2^k sink units, and each unit is ib/25 (0.5 uA with the nominal 12.5 uA from the bias
cell). The reference diodes are 25 units each, and every unit group has its own switch in series,
scaled with the group so that the drop matches that of the reference switch. Icp is code times the
unit current, with no unit always on, so code 0 turns the pump off.

| Port | Description |
|---|---|
| icp0 to icp6 | code bits, 1.2 V from kit buffers, static while the loop runs |
| ib | bias current from the bias cell (ib_cp) |

## Code rule

The loop gain Icp_eff Kvco / N must stay within 10% of DESIGN_GAIN = 2500 A Hz/V at every corner,
band and N. Icp_eff = GAIN_A Icp, where GAIN_A is the measured small-signal gain of the PFD and pump
near lock per ampere of Icp. The logic sets

    code = round(DESIGN_GAIN / (GAIN_A UNIT_A Kvco / N))

with Kvco measured at the chosen band. The code is kept at 17 or above, so rounding moves the gain
by 3% or less. That covers Kvco / N from 14.4 to 110 MHz/V, against 18 to 107 MHz/V from the
oscillator's spread (0.53 to 2.4 GHz/V) over N = 22.4 to 28.8. `model/pump_code.py` gives the
constants and `pump_code(kvco_hz_per_v, n_ratio)`, which raises outside that range.

The rest of the 10% is the spread of the unit current and of GAIN_A over the corners, both
measured by the pump testbench (icp_up_ua at code 42, gain_ratio at 0.6 V, gain_ratio_min and
gain_ratio_max over 0.35 to 0.85 V). GAIN_A is the slope of the net charge per cycle against phase
error over the points within 15 ps of the lock point (0 and +-10 ps), divided by the up current.

| Corner | Unit (uA) | GAIN_A at 0.6 V | GAIN_A over 0.35 to 0.85 V | Unit times GAIN_A at 0.6 V (uA) | Source |
|---|---|---|---|---|---|
| typ | 0.567 | 2.36 | 1.97 to 2.47 | 1.34 | unit from the pump testbench; gain from hand runs of its charge deck |
| slow | 0.502 | 2.55 | 2.10 to 2.57 | 1.28 | pump testbench |
| fast | 0.651 | 2.23 | 1.89 to 2.35 | 1.45 | pump testbench |

UNIT_A = 0.573 uA and GAIN_A = 2.38 are the means of the three corners, and their product,
1.364 uA, is within 6.3% of each corner at 0.6 V. Over vctrl the gain moves by up to 11% either side of its mean at one
corner, which uses the rest of the budget. The loop filter keeps its crossover within 2 MHz +-30%
for a 20% gain error (see the filter note), so the loop stays inside its rows.

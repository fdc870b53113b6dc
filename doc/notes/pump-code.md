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

The loop gain Icp_eff Kvco / N must stay within 10% of DESIGN_GAIN = 2000 A Hz/V at every corner,
band and N. Icp_eff = GAIN_A Icp, where GAIN_A is the measured small-signal gain of the PFD and pump
near lock per ampere of Icp. The logic sets

    code = round(DESIGN_GAIN / (GAIN_A UNIT_A Kvco / N))

with Kvco measured at the chosen band. The code is kept at 17 or above, so rounding moves the gain
by 3% or less. That covers Kvco / N from 15.7 to 120 MHz/V, against 18 to 107 MHz/V from the
oscillator's spread (0.53 to 2.4 GHz/V) over N = 22.4 to 28.8. `model/pump_code.py` gives the
constants and `pump_code(kvco_hz_per_v, n_ratio)`, which raises outside that range.

The rest of the 10% is the spread of the unit current and of GAIN_A over the corners, both
measured by the pump testbench (icp_up_ua at code 42, gain_ratio).

# dtc: constant-slope ramp in place of loaded nodes

The loaded-node DTC bowed by 6.7 to 15.5 ps, because the receivers' delay depended on the slope of
the node they watched (see the bow note). The delay is now made on one ramp node, x, that a
constant current discharges from a start voltage set by the code. The total capacitance on x does
not depend on the code, so the receiver sees the same slope at every code and its delay drops out
of the transfer. The code sets the start voltage through a capacitor DAC whose bottom plates are
driven from the supply rails, so the start voltage is a ratio of cap_cmim units and vdd.

The delay of one coarse unit is vdd times the unit capacitance over the ramp current. The current
comes from an nmos with rppd degeneration, mirrored from a one-eighth replica that a rppd sets
from vdd, so the span follows rppd times cap_cmim and (vdd - Vgs)/vdd over corners. With the
first sizes the span measured 1476 ps at slow and 815 ps at fast, a ratio of 1.81, inside the 1.98
that the span and LSB limits allow together.

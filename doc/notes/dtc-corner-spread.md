# dtc: span spread of MOS-loaded inverters

The first delay cell was a plain inverter (nmos 1 um, pmos 2 um) driving four switched 13.5 fF
cap_cmim loads. The delay added by the loads was 184 ps at the slow corner and 72.5 ps at the
fast corner, a ratio of 2.54. The span must reach 714 ps at the fast corner while the LSB stays
at 1.45 ps or less at the slow corner, which allows a ratio of 2.08 at most, and 1.98 with the
750 ps fast-corner target. The drive current of the inverter and the cap_cmim corner (plus and
minus 10%) add up against each other.

The loaded nodes are now discharged through an rppd resistor that is about twenty times the
resistance of the nmos stack, so the added delay follows rppd times cap_cmim. The same four
loads gave a ratio of 1.60 behind a 10 kohm rppd, and the finished cell gives 1.64.

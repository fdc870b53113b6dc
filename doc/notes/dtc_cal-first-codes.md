# dtc_cal: wrong codes after reset

The first cut of dtc_cal computed G/N with a restoring divider that took 22 div_clk cycles, and
held the code at its value for r = 0 meanwhile. That value was itself taken from the unfinished
quotient, so the DTC received code 0 for the first 22 cycles after reset. A loop started in lock
saw a 280-step phase error on each of those edges, and ten transistor cycles started in lock
could not be run at all.

The quotient is now combinational from the preset gain, Nint and x, which are quasi-static, so
the divider is a multicycle path. The gain register was dropped until the gain trim exists, and
the first code after reset is the one for r = 0.

The combinational quotient has since been replaced by a serial divider, because the gain trim
changes G every cycle. The note "Code path: right codes from the first edge with a sequential
G/N" describes the present structure.

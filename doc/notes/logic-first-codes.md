# Code path: right codes from the first edge with a sequential G/N

Once the gain trim updates G every cycle, G/N can no longer come from a combinational divide of the
preset (the note on dtc_cal's first codes). G/N is now the trim's own state, and a serial divider
forms it from a preset or rescales it when the ratio changes, which takes about 60 div_clk cycles.

The first codes after reset stay right as follows. In gaitsynth_logic, G/N resets to the reset
gain over the reset ratio, a constant, and the sequencer holds the preset mode through bias settle
(256 reference cycles), so a preset written before enable is in place long before the loop closes.
In loop_cosim, which the transistor loop bench runs from preset codes, G/N is worked out once from
the +gain, +nint and +frac plusargs with the same rounding, and fed to the code path, so its
launches are unchanged and still match the model of the code path in every test.

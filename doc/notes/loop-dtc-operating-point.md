# Loop bench: no operating point with the constant-slope DTC

After the constant-slope DTC went in, the settling deck found no operating point at any corner.
Gmin and source stepping failed, ngspice fell back to its transient operating point, and that
start ignores the .ic presets, so vctrl began at 0 V instead of its preset (0.705 V at slow). The
behavioural divider then gave one divided edge and no more, and the bench stopped with "no edges
to pair" at slow and fast.

## Cause

The DTC's ramp node x and bridge node y see only capacitors and off transistors while div_clk is
low, so they have no DC path. The DTC bench met the same failure and holds them at vdd with .ic through its operating point.
Decks that stubbed out one block at a time converged at once with the DTC removed, while with the pump, PFD, filter or sampler removed instead they were still stepping when they were stopped;
a nodeset alone, or rshunt, did not help in the loop deck.

## Fix

The loop bench holds x and y at vdd through the operating point (.ic with the filter and PFD
presets), which is the level that their reset gives after every falling edge of div_clk. With
that the settling runs of the CI run started at the preset vctrl at every corner.

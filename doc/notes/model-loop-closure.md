# Model: loop closed before the presets were written

## Cause

In the first runs the pump charged the filter from time zero. The register presets take twelve
reference cycles over APB and the logic holds the modulator at its reset modulus meanwhile, so
the residue grew by 4.5 cycles a period and the pump drove vctrl to ground before the loop was
meant to run. The filter's internal node also started at 0 V, because an `.ic` on an internal
node of an OSDI device is ignored with only a warning.

## Fix

The pump is gated by the wrapper's flag that the presets are written, and the wrapper counts the
residue from the same moment. The sequencer then holds the filter at Vmid until the search is
done, as on the chip. The filter block brings its zero node out as a port, so `.ic` reaches it.

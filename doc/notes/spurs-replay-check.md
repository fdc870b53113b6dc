# Spur replay check: residue of the model's record

## Cause

The replay check drives the replay with the residues and DTC codes of the ngspice model's record.
Fed the residue column as it stands, the replay followed the model closely for about the first
12,000 cycles of a 2^16-cycle window at the slow corner (x = M/4+1) and then drifted away. Over the
whole window its phase error read 0.49 ps rms against the model's 0.39 ps.

The residue column does not match the residue that the model's divided edge used. Formed again
from the recorded residue, oscillator phase and code with the fitted DTC table, the phase error
differs from the model's own by 0.29 ps rms over a span of 1.9 ps. The recorded residue wanders
by up to 3e-3 cycles from the sum of its whole-cycle steps less x/M, and single steps by up to
5e-3 cycles. It reads near 1706 cycles once the start-up is over, and it is resampled from the
simulator's time points onto the record's grid. The exact mechanism was not traced.

## Fix

The check reads only the whole number of cycles of each residue step from the record and
rebuilds the residue from the first value and those steps less x/M, in units of 1/M. A step
further than 0.1 cycle from that form fails the check as a garbled record. The rebuilt residue
gives the model's phase error to 0.0035 ps rms, and the driven replay then agrees with the model
to 0.0019 ps rms over the window.

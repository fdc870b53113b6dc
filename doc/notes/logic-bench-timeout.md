# Logic bench: run cut by its own time limit

## Cause

The logic bench stopped its Icarus run after 20 minutes of wall time. In one CI run the logic
bench was started at `nice -n 10` beside the three loop runs and every other ngspice run of the
configuration. Its simulation then took more than 20 minutes, so the bench raised an error, the
rows logic_bench and logic_reset had no figure, and the planted logic fault could catch nothing.
The same bench at nice 0 finished in about 7 minutes in the runs before.

A limit in wall seconds depends on the load of the machine and not on the work of the bench, so
a healthy run on a loaded machine failed.

## Fix

The bench runs at nice 0 again, and its own time limit is removed. The bench's work is fixed by
its cases and cycle counts, and the sign-off command's time limit for the bench (`minutes` in its
configuration entry) still stops a run that hangs. `signoff sim` of the logic bench gives 410
checks and 0 failures, with 0 unknown outputs after reset.

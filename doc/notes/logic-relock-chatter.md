# sequencer: lock pin chattered with vctrl at a rail

## Cause

The first form of the relock state raised the pin whenever the detector saw lock again within the
2048-cycle wait, and ran the band search only when the wait ran out. In a trial of the logic
bench's temperature sweep (30,000 reference cycles each way, the ring held at its 0.35 and 0.85 V
ends, and a stand-in -40 °C table of the typical one raised by 3% while the vco run was still
going) the loop of temperature_cold_typ lost lock 9 times and never searched. Once
vctrl sits at a rail the frequency error grows slowly from zero. The detector accepts lock with up
to one count in 256 reference cycles, so it saw lock again about 2 µs after each loss, and the pin
rose and fell until the error was large.

## Fix

A loss that follows a relock without a search now starts the band search at once. A single upset
(the bench dumps the filter charge) still relocks in about 2 µs without a search, and a loop that
keeps losing lock gets a new setting after its second loss.

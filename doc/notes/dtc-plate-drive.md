# dtc: plate drivers and the steering headroom at slow

While x ramps, every plate carries the unit's displacement current through its driver, so a
plate sits a few millivolts off its rail. With one sg13g2_nand2b_2 for the sixteen units of c9 and
sg13g2_nand2b_1 for the small groups, the offset per unit differed from group to group. Each plate
group is now driven by a sg13g2_inv_N as wide as the group, which gives every unit the same
source resistance and leaves only a gain error.

That change did not remove a bow of 2.1 ps at mid-scale at the slow corner. The steering switch
to x (4 um, 0.13 um) set the drain of the current source at vdd less its own Vgs, which left the
source at the edge of saturation at 1.14 V and 125 C, and the switch's short channel let the drain
follow x. The current then rose with x by about 1.5%. The switches are now 12 um by 0.3 um and
the source 16 um by 1 um, and the bow at slow is below 0.6 ps.

A fixed capacitor 8 um on a side on x put code 0 at 0.58 V at slow, 70 mV above the receiver's
threshold, so code 0 crossed before the current had settled after the start and the deviation
from the line reached 30 ps. The capacitor is 9 um on a side, which starts code 0 at 0.65 V.

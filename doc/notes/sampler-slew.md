# bb_sampler: slew-matching capacitor on d

The first sampler testbench drove clk from the DTC's former output cell, a sg13g2_mux2_2, and d
from the sg13g2_inv_4 of ref_buf. At typical the 20 to 80% times at the sampler pins were 24 ps on
d and 56 ps on clk. The first inverter of each input responds later to the slower edge, so with
equal input stages early stayed high with clk 12 ps ahead of d at the 50% points. A stronger first
stage helped little. In a deck with only the input stage, the delay difference between the two
edges was 10.7 ps with a kit inv_2 and still 6.5 ps with a 4 um nmos and a 0.6 um pmos. A 29 fF
cap_cmim (xc3) was therefore placed on d alone, which slowed the inv_4 edge to about the rate of
the mux2_2 edge and brought the pin offset within 3 ps at every corner.

## Cause

xc3 matched the sampler's two pins but not the PFD. The PFD's reference input is driven by a
matched inv_4 of ref_buf without the capacitor, and its divider input shares the DTC's output gate
with clk, so the PFD sees the same unequal edges that xc3 evened out for the sampler. The pump's
lock point kept the fast reference edge while the sampler's decision followed the delayed one.

The DTC now ends in a sg13g2_nand2_2 (xi13). With the phase path wired as in the loop (ref_buf
from a 50 ohm source, the extracted DTC at code 512, the PFD, the pump at code 60 into vctrl held
at 0.6 V, the sampler, and every control bit through its kit buffer), the decision at trim code 16
lay 46.3 ps after the pump's lock point at typical, beyond the trim's reach. Both were taken as
div_dtc - ref_pfd at the PFD's pins (hand run in this wiring, schematic sampler with xc3,
extracted DTC).

## Fix

xc3 was removed, so both pins again carry the same load behind a kit inv_2. The model bench now
measures the decision and the lock point together at the PFD's pins in this wiring, and row
sampler_reach holds the lock point inside the trim's reach. Without xc3 the decision at trim code
16 lies 0.18 ps (typ), -1.58 ps (slow) and -1.00 ps (fast) from the lock point, and the gain trim
ends within 0.31% of the DTC's gain (model bench, signoff sim at each corner, schematic sampler,
extracted DTC). With xc3 the same bench gave 45.9 ps at typ and 67.5 ps at slow, and gain errors
of 11.8 and 18.2% after 100 us.

Behind the nand2_2 the 20 to 80% times at the sampler pins are 24 ps on d and 49 ps on clk at
typical, 32 and 67 ps at slow, and 17 and 35 ps at fast (sampler testbench, signoff sim, schematic
sampler). The pin offset behind these edges is given in bb_sampler: design, offset and resolution.
Edge rates must be matched at the sampler and the PFD together, never at one alone.

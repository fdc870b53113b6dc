# bb_sampler: decision and lock point at the PFD's pins

The sampler's decision and the pump's lock point are measured in one deck of the phase path
wired as in the loop (`benches/phase_frame.py`), both as div_dtc - ref_pfd at the PFD's pins.
The deck holds 748 PSP devices and costs about 15 s of CPU a reference cycle, so a search by one
deck a point was too slow. Each decision point is found inside one transient instead: after
every cycle an integrator moves the divided edge by a step that halves from cycle to cycle, down
if early was set and up if not. Eight cycles bracket the decision at code 16 to about 1 ps from
a range of +-128 ps, and seven more at each of codes 0 and 31 start from it. The bracket is taken
from the spacings measured at the pins, not from the aims.

## Lock point missed at slow

The first search took the lock point from a straight line through the net charge of the search
cycles, fitted again to the cycles within 30 ps of its first guess, and then ran four cycles
around it. At slow, before the slew capacitor on the sampler's d
pin was removed, most search cycles lay 30 to 100 ps after the lock point, where the PFD's gain
is lower than near lock. The line put the lock point about 20 ps too early, no cycle of the next
run crossed zero, and the search stopped (hand run of the deck at code 60 and 0.6 V, extracted
DTC).

The search run now begins with two cycles at -30 and -15 ps, which give the line points near
lock, and up to three runs of four cycles look for the zero crossing, each aimed from the line
through the cycles before.

## Settling and tolerances

Held at -14 ps for 40 cycles at typ, the net charge rang about its mean by 0.07 fC over some 40
cycles, about 1 ps of lock point, and the previous spacing moved the charge of a cycle by less
than 0.02 fC. The lock point taken in the first cycles therefore stands within about 1 ps of the
settled one (hand runs of the deck, extracted DTC).

The deck keeps the sampler bench's tolerances (reltol 1e-4, 10 ps largest step). With reltol
1e-3 the search cost 6% less. With reltol 1e-3, trtol 1 and a 50 ps largest step it cost a third
less, but the decision bracket at code 16 widened to 5.9 ps and the lock point moved by 1.1 ps
(hand runs at typ, schematic sampler without the slew capacitor, extracted DTC).

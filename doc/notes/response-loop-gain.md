# Loop response: gain of PFD and pump in the loop's wiring

## Failure

The model and response benches took the gain of PFD and pump from the pump bench's charge deck,
whose kit inverters drive both PFD inputs alike, within 8 ps of zero phase error rather than of the
lock point, and judged the crossover at the preset alone. The loop can rest anywhere between the
window comparator's thresholds, and there the lock point, and with it the PFD's gain, moves (pump
note on the vctrl offset). So the bandwidth rows were never judged where the gain is lowest or
highest, nor with the drivers that the PFD has in the loop.

## Fix

The benches take the local slope of net charge per cycle against spacing at the pump's own lock
point, within 12 ps of it, from the phase path wired as in the loop: ref_buf behind 50 ohm, the
extracted DTC at code 512 with its output gate, the PFD, pump, sampler and every control bit from
its kit buffer, and vctrl held (`phase_frame.measure_gain`). They take it at the preset and at the
two thresholds that the vco bench's decks find at the corner, at the code that the rule sets at the
preset's Kvco, which stays while vctrl moves. Kvco at each level is the slope of the tuning fit
there. bw_min, bw_max and pm_min run over the three levels and the three ratios.

The model bench reuses the lock runs of the sampler's search at the preset and aims the two
thresholds around that lock point; the response bench finds the preset's lock point from four
probes between -40 and +35 ps. At ss_bcs the line through the probes put the first lock run 9 ps
late, so that only two cycles lay within 12 ps of the lock point; a second run aimed at the lock
point found then gives the gain.

The code rule's GAIN_A now rests on the same gain at the preset (pump code note).

## What it showed

Over the preset and both thresholds (response bench, `signoff sim`, commit 9329223, before GAIN_A
was set from it):

| Corner | Crossover (MHz) | Smallest margin (deg) | Row |
|---|---|---|---|
| typ | 1.69 to 1.99 | 61.8 | met |
| slow | 1.76 to 2.05 | 61.1 | met |
| fast | 1.77 to 1.95 | 60.7 | met |
| slow_cold | 1.75 to 2.37 | 60.0 | met |
| fast_hot_low | 1.93 to 2.33 | 61.2 | met |
| ss_bcs | 2.70 to 3.16 | 59.3 | missed, high |
| ff_wcs | 1.15 to 1.43 | 61.3 | missed, low |

At the three corners the gain in the loop's wiring at the preset is 0.93 to 1.12 of the rule's
(1.348, 1.268 and 1.524 uA a code against 1.364), so the rule did not set a third too little
current there. At ss_bcs the gain is 2.52 uA a code and at ff_wcs 0.92 uA at the preset and 0.76 uA
at the lower threshold, where the lock point lies at -27.9 ps. That spread, 3.3 to 1 between the
two crossings, is the PFD's reset-overlap gain moving with process and temperature (pump bench:
3.77 to 5.20 per ampere at ss_bcs, 1.21 to 1.55 at ff_wcs), and no one constant of the rule holds
it inside the band, whose ends lie 1.86 to 1 apart in crossover (pending crossing_bandwidth).

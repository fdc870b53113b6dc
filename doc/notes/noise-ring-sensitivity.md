# Ring impulse sensitivity from charge kicks

## Cause

The first jitter bench kicked outp alone and took the noise current into outp alone, with six
ring nodes counted as equal sources. That counts the tail's noise, which reaches both outputs of
a stage together and moves neither crossing of the differential output to first order, as if it
were a differential source. At the slow corner the ring read -80.3 dBc/Hz at 1 MHz this way.

A kick whose 7 ps pulse straddled an output crossing was also measured against a line fitted
through that crossing, which the pulse had already moved. The one kick at phase 0.001 of the
cycle read +1.45 ps where its neighbours read about -1.5 ps.

## Fix

The kicks are differential (into outp and out of outn), and the noise source is half the
difference of the currents held at outp and outn, counted once for each of the three stages.
A run on the same circuits then read -81.1 dBc/Hz at 1 MHz. Crossings less than the pulse's half width before
a kick's centre now count as after the kick, and a test checks a crossing moved by its own kick.

## Kick size

With the banked ring at setting 41 (2.935 GHz, slow corner) a 2 fC kick moved the crossings by up
to 11 ps, and the sensitivity came out with a mean of 0.59 of its rms (4424 s/C rms). Eight kicks
of 0.5 fC gave a sinusoidal sensitivity with a mean of 0.04 of its rms (3852 s/C rms), so the
2 fC kick was outside the linear range. The bench now kicks with 0.5 fC.

## Kick phases bunched on a slowly settling ring

The kicks are placed on the period of the setting's frequency run, which records 8 to 11 ns after
the start. A ring with twice the stage current and capacitance (a hand-run variant at the slow
corner, setting 38) was still slowing from 341.0 to 341.4 ps between 11 and 16 ns, so the 24 kicks
drifted against the cycle and their phases covered only 0.02 to 0.58 and 0.98. The sensitivity then
came out with a mean of 0.65 of its rms, and the ring read -78.5 dBc/Hz at 1 MHz instead of the
-81.4 dBc/Hz that a run with even phases gives.

The bench now checks the largest gap between the kicks' phases. Above 2.5/24 of the cycle it runs
the kicks once more, after twice the settling time and on the period of the first run's last
cycles, and it stops if the gap is still open. The present ring at setting 41 leaves a gap of 0.07
and runs once.

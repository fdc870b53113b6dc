# Trim units and the spread of the step

The first trim took one 4u finger out of the 1:1 copy of the coarse current (36u left) and built t3 from eight 0.5u/0.5u fingers mirrored from the coarse reference, with t0 to t2 from one, two and four of the same fingers. It had two faults.

Code 8 ran faster than the former ring at the loop setting, by 1.1% at typ (3.594 against 3.554 GHz, setting 34), 0.7% at slow and 2.2% at fast. A check with t3 as a single 4u/0.5u finger gave the former frequency within 0.03% at typ and fast, so the error was the narrow fingers, which carry 6 to 17% more current for their width than the 4u fingers of the mirror, most at fast.

The step in percent also fell from code 0 to code 15 by a factor of 1.14 to 1.32, since equal units add a smaller share of a growing current and the frequency rises more slowly than the current at the top of the range. The step is about 1.6 times larger at -40 C than at 125 C at the loop setting. With both spreads no unit size kept every step within 0.7 to 1.3%. The narrow units also changed the drift of a fixed setting: the vco bench on commit 43ac4cd (`signoff sim` at typ, schematic) read a worst drift of -5.01% (setting 35, which read -4.76% before) and a fine margin of -2.79% against -2.24%. Longer units (0.5u/0.66u) with the copy at 36.45u gave 0.89 to 1.09% at typ, 0.68 to 0.89% at slow and 1.09 to 1.39% at fast, and 0.69 to 0.89% at ss_bcs and 1.14 to 1.47% at ff_wcs.

The units now mirror the tail reference's own current through xn_tsense and xp_tsense, whose diode is made of the same 0.5u fingers as the units. Each code then adds the same share of the current that it finds, which flattens the step to within 4% from code 0 to 15, and the finger mismatch no longer bears on the reset code.

| Trim units | Code 8 against the former ring, typ / slow / fast | Steps, typ / slow / fast |
|---|---|---|
| 0.5u/0.5u from the coarse current, copy 36u | +1.1 / +0.7 / +2.2% | 1.04-1.34 / 0.81-1.11 / 1.25-1.66% |
| 0.5u/0.66u from the coarse current, copy 36.45u | +0.4 / 0.0 / +1.4% | 0.89-1.09 / 0.68-0.89 / 1.09-1.39% |
| 0.5u/0.5u from the tail reference, copy 37.02u, fine 8.5u | +0.06 / -0.3 / +0.9% | 0.95-0.99 / 0.73-0.78 / 1.18-1.21% |

These figures are from hand runs of the vco bench's trim deck (codes 0, 1, 7, 8, 9, 14 and 15 at 0.6 V) on the schematic at the loop setting of each corner (setting 34 at typ, 55 at slow, 14 at fast). The first row ran on commit 193d870, the second on the working state before commit 43ac4cd, and the last on commit 468681e. On commit 468681e the trim deck gave 0.72 to 0.77% at ss_bcs (setting 35) and 1.23 to 1.27% at ff_wcs (setting 35). At typ, setting 34 and code 8 drifted -4.60% from -40 to 125 C, against -4.55% for the former ring in the same single-band deck.

The unit's share of the tail reference current is set by two mirrors whose drains sit at different voltages: xn_tsense at about 0.9 V against 0.5 V on xn_tref, and the units at about 0.95 V of source-drain voltage against 0.6 V on xp_tsense. The share is therefore about 1.5 times the ratio of the widths (1/150), and it varies with the corner (about 1.09% of the current at fast, 1.02% at typ and 0.97% at slow, from the code 8 frequencies of the hand runs). That variation moves code 8 by up to 0.9% from the former frequency and makes the drift of a fixed setting up to 0.3 percentage points more negative. A diode-connected PMOS (4u/0.5u) in series with xn_tsense, which brings its drain down to about 0.35 V, was tried in a hand run of the trim deck on the netlist of commit 468681e. The steps fell to 0.67 to 0.69% at typ, 0.49 to 0.56% at slow and 0.86 to 0.88% at fast, so the ratio of the fast to the slow step grew from 1.6 to 1.75. The mismatch of the sense mirror was kept. The drift at code 8 would stay exactly as before only with a share that does not change with temperature, while an even step from -40 to 125 C needs a share that grows with it, so the share alone cannot meet both.

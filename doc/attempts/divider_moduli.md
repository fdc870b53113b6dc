# divider_moduli

Row: div.modulus_errors = 0 over moduli 16 to 31 at 4.2 GHz at every corner. It is missed at slow
(ss, 1.14 V, 125 C, res_wcs, cap_wcs), where the chain gives no div_clk edge. With an ideal 300 mVppd
source it held at typ and fast. Since the divider bench drives the chain from vco_buf as the loop
does, it also misses at typ (counts moved between neighbouring cycles, 21 as 20 and 22 as 23 with
the buffer of the netlist, 4 of 16 wrong with the 700 ohm buffer that was tried) and at fast (8 of
16 wrong with the 700 ohm buffer, cell 1 never swallows at vco_buf's 0.81 V common mode, which the
buffer of the netlist shares), and at ff_wcs every odd modulus counts one short instead of one
more (8 of 16 wrong, 700 ohm buffer); the notes on the divider bench and on vco_buf's swing give
these runs. Each attempt below was run on the schematic with
estimated wire loads.

## Attempt 1: one cell for all four places, resized

What was tried: loads from 2.2 k to 1.5 k, clock pairs of 16 and 8 um and of 20 and 10 um, hold
pairs of 4 and 5 um, vref lifted to a third or a quarter of the swing, smaller level-shift
capacitors, and input and hold pairs twice as wide.

Measured: no toggling in most cases; with wider input and hold pairs every cell oscillates on its
own again, cell 1 at 1.24 GHz against the 2.1 GHz it must reach. The divider testbench at slow
with the cell kept from the first loop gives no div_clk cycle.

Why it missed: cell 1 needs speed and cells 2 to 4 need gain, and one cell can't give both
within the current budget.

## Attempt 2: a first cell of its own, same latch style

What was tried: cell 1 with 1.5 times the widths and tail conductance and two thirds of the load,
then with its e latches at the strength of its p latches, vref taken from the middle of q, the
modulus input shifted down to cell 1's levels, and loads of 2.2 k and 1.2 k; cells 2 to 4 with
input and hold pairs twice as wide (hand runs of the chain with static p at slow).

Measured: p = 0 counts 16, but p = 1 counts 16 and p = 15 counts 30 or 32, because cell 1 never
swallows; 3.1 to 3.8 mA at slow.

Why it missed: the p latches of cell 1 reach about 0.25 V a side at 4.2 GHz, and the swallow path
(e1, e2, p1) loses amplitude at each latch, so s never reaches p1 within a half period.

## Attempt 3: more room for the clock pairs of cell 1

What was tried: the clocks ac coupled through cap_cmim onto a replica bias (diode and scaled tail
resistor) that holds the tail at 0.10 V, and onto a current-mirror bias with no tail at all
(hand runs of cell 1 alone, loaded by cell 2, at slow).

Measured: with the replica bias the clock pairs have 0.16 to 0.24 V across them, and the cell sits
at its balance point with no output; with the mirror bias the clock devices see only 50 mV of drive
and the cell stops. Both divide by 2 and 3 at typ.

Why it missed: the 1.14 V supply leaves too little for the load swing, the data pairs' gate-source
voltage with body effect (about 0.58 V at this corner) and the clock pairs together. The
unchanged chain at the same process and temperature toggles with a 1.425 V supply, which points at
a chain on vdd_osc or latches with one level fewer, both changes outside the cell.

## Attempt 4: latches with the clock devices as their current sources

What was tried: every latch of all four cells lost its tail resistor. The track and hold pairs
each got their own clock device with its source at ground, so a latch is a load, a data pair and
a clock device. The clock is ac coupled through cap_cmim (96 fF a side) onto a gate bias from a
replica inside the cell (a 2 um diode fed through about 21 k of rppd, passed to the gates through
about 55 k of rhigh). Loads of 2.2 k (p latches) and 4.4 k (e latches), clock devices of 10 um and
5 um, vref from the middle of q, cop and con taken straight from q, and the q comparator of div_out
set for q's common mode. Hand runs of the chain with static p at slow, 300 mVppd at 4.2 GHz from a
sine source, schematic.

Measured: the first div_clk edges at 1.14 V. p = 0 counts 16, but p = 1 counts 16, p = 10 counts
24 and p = 15 counts 28, so cells 1 and 2 never swallow; 3.95 mA (0.88, 0.99, 1.03 and 1.06 mA from
cell 1 to cell 4). With 1 um hold pairs in the e latches the first cell alone, with a static
modulus input of 0.5 V swing, divides by 3, but in the chain p = 15 counts 24 and p = 3 counts 16
(3.85 to 3.88 mA).

Why it missed: the clock reaches the gates of cell 1 with only about 50 mV a side (0.51 to 0.61 V),
so both clock devices of a latch conduct together and q's common mode falls to 0.79 V, while cells 2
to 4 take q itself (0.2 to 0.38 V a side at the gates) and their latches swing between 0.3 and
1.15 V. The references then no longer sit between the levels of the signals compared with them. In
cell 2 the active mo pulls mon only to 0.69 V against a vref of 0.74 V, so s never rises. With
weaker hold pairs the swallow latch of cell 3 leaks during its hold phase and s falls before p1
reads it. The drive, and so the current, of each latch follows the clock amplitude, which differs
by a factor of four to five between cell 1 and the others.

## Attempt 5: attempt 4 with the clock to the next cell attenuated

What was tried: cop and con coupled from q through cap_cmim of 4.2 to 10 um square, with about 50 k
of rhigh for the dc path, so that cells 2 to 4 see a clock near the first cell's; hold pairs of the
p latches 2 and 3 um, of the e latches 1 and 1.5 um. Hand runs of the chain at slow, p = 0 and 15.

Measured: with 4.2 um cells 2 and 3 follow their clock (one output cycle for each input cycle);
with 6 and 8 um cell 2 divides by 1 or 2 at random; with 10 um p = 0 counts 16 but p = 15 also
counts 16. Chain current 3.4 to 3.7 mA.

Why it missed: cells 2 to 4 run far below their own toggle frequency. With a weak, slowly moving
clock both clock devices of a latch conduct through a long part of each edge, both latches of a
cell are transparent together, and the cell follows its clock or runs free.

## Attempt 6: clock dc coupled onto the clock devices

What was tried: the clock devices driven through a resistive divider from the clock input (10 k of
rppd over 13 k, 18 k or 26 k, ratios 0.57, 0.65 and 0.72) with a 96 fF speed-up capacitor, so the
gate level follows the previous cell's q levels, and cell 1 driven at a q-like common mode of 0.94 V.

Measured (slow, hand runs): at 0.57 cells 2 to 4 stop, 2.05 mA; at 0.65 cell 2 stops and cell 3 runs
free on its own, 2.8 mA;
at 0.72 every cell holds one state, 3.9 mA.

Why it missed: the gate level is the previous cell's q times the ratio, and q falls as the current
rises, so the current has no fixed point of its own. A low ratio leaves the latches without gain,
and a high one draws enough current to pull q down to where the next cell holds.

## Attempt 7: current-stealing latches

What was tried: every latch as a current-stealing (triple-tail) latch. The track pair and the hold
pair each have a tail of their own, an NMOS mirror 0.5 um long from a 2 um diode in the cell fed by
26 k of rppd from vdd, and beside each pair an NMOS with its drain at vdd and its gate on the clock,
which takes that pair's tail current while its clock is high. A latch is then a load, a pair and a
tail. The AND of each latch is a further device beside the track pair, with its gate on the gating
signal and its drain on the output that it forces low (s in p1, the complement of mi in e1, the
complement of p in e2), so no single-ended reference is left. q goes to the next cell unshifted as
its clock. Cell 1 took its clock through 150 fF of cap_cmim onto a bias at or below vdd, and then
through a clock buffer of its own (an ac-coupled 10 or 12 um pair with 1 k or 0.7 k loads and
0.45 to 0.47 mA). The base latch had 4 k loads, a 3 um data pair, a 4 um hold pair, 8 to 12 um
stealing devices, a 6 um gating device and about 100 uA a tail. Cell 1 was tried with its latches
at one to four times this current and its loads divided alike, and with 2 k loads and 150 or
180 uA tails; the slower cells at one half of the base latch or with 1 um data pairs. The netlist was not changed, so the divider bench was not run.

Measured (hand runs at slow on the schematic, 4.2 GHz, static p, commit 4bba6c3 for the kit corner
and the other blocks; the trial cells had 5 fF of wire on each clock output and no other wire
load):

| Circuit | Clock into cell 1 | Result | Current |
|---|---|---|---|
| Three cells, 1.75 k loads, about 200 and 150 uA tails, stealing devices four times the data pair | 300 mVppd through 250 ohm, ac coupled onto vdd, or 0.15 or 0.25 V below it | no cell toggles, q of cell 1 moves less than 10 mV | 3.7 to 3.8 mA (three cells) |
| Four cells, cell 1 at two times the base latch | clock buffer, 0.18 to 0.20 Vppd at cell 1 | cell 1 runs free at 4 to 5 input periods | 3.18 mA and 0.47 mA in the buffer |
| As above | sine of 0.68 Vppd at the data levels | cell 1 runs free at 3 to 4 input periods | 3.18 mA |
| Cell 1 at three times the base latch, stealing devices twice the data pair | as above | p = 0 counts 3 or 4 | 4.04 mA |
| Cell 1 at four times, as above | as above | p = 0 counts 3 | 4.69 mA |
| Cell 1 alone, 2 k loads, 150 uA tails, e latches at half of that, mi held high | as above | divides by 2 and 3, q swings 0.28 Vppd | 1.04 mA |
| As above | 0.34 Vppd at the data levels | no toggling | 1.05 mA |
| Cell 1 as above loading cell 2 (4 k, 75 uA tails) | 0.68 Vppd | q of cell 1 0.16 Vppd, cell 2 follows its clock, p = 3 gives no cell 2 output | 1.68 mA (two cells) |
| Cell 1 with 2 k loads, 180 uA tails, 2 um data pairs and 6 um stealing devices, e latches at half; cell 2 with 4 k loads, 90 uA tails, 1 um data pairs, 2 um hold pairs, 3 um stealing and 4 um gating devices; every tail 0.26 um long | 0.68 Vppd | q of cell 1 0.46 Vppd; the two cells count 4 at p = 0 and 6 at p = 2, but 3 to 5 at p = 1 and 4 to 6 at p = 3 | 2.16 mA (two cells) |
| Four cells, cells 3 and 4 as cell 2 | 0.68 Vppd | cells 1 and 2 divide by 2, cells 3 and 4 run free, at p = 0 and 15 | 3.78 mA |

With the base latch in every cell, at typical and with a 0.68 Vppd sine clock at 1 GHz, cells 1
and 2 divided by 2, cells 3 and 4 ran free, and p = 15 gave no swallow (4.55 mA). Hold tails at 1.5 times the track tails with hold pairs
1.5 times wider made cell 3 divide, but cell 4 still ran free and p = 15 counted 19 (5.83 mA). The
four cells of the last table row drew 4.75 mA at typical and 5.95 mA at fast (p = 15, same sine
clock), where cells 1 to 3 divided by 2 and cell 4 followed its clock.

Why it missed: a stealing device decides by the ratio of its width to that of the pair device
whose gate is highest, because the clock has the data's levels. A latch holds against its own data
only when its clock swings over most of the data swing. At slow, cell 1 divides with such a clock
at about 1 mA, but vco_buf's 300 mVppd is far too little, and a buffer that drives cell 1's
stealing gates costs more current than the budget leaves. Cell 1's q is itself too small to clock
a cell 2 of the same style (0.16 Vppd), and with a cell 2 of small devices it reaches 0.46 Vppd,
but the swallow of cell 1 then counts irregularly. At a slow clock both latches of a cell are
partly transparent around each clock crossing, so the slower cells run free. Every latch also
carries two tails at all times, twice the current of a steered latch for the same swing, and the
tails follow vdd and the rppd corner through the cell's own reference, so the four cells of the
last table row drew 3.78 mA at slow and 5.95 mA at fast against the 3.5 mA budget.

## Attempt 8: a CMOS chain behind a CML-to-CMOS clock stage (outside the plan's CML cell)

What was tried: four true single-phase clock (TSPC) 2/3 cells with the logic of the div23 cell,
sg13_lv devices at full swing on the 1.2 V supply. The two p latches of each cell are one TSPC
flip-flop with the NOR of q and s folded into its first stage, the e latches are single-phase
latches, and p gates the swallow latch's output in a static NAND. Cell 1 has 1.5 times the base
widths, cell 2 the base widths with its e latches doubled, and cells 3 and 4 half of them. Junction
areas and estimated wire loads are included, and the note on the CMOS divider chain gives every
size. The chain output is the last cell's clock output (div_out was not rebuilt). In front of the
chain, CML-to-CMOS clock stages were tried on vco_buf's outputs, driven by the ring stand-in and
bias cell of the divider testbench with out_buf on the same outputs. Since none of them gave a
full-swing clock at the slow corner, the chain's counts were taken with a pulse clock from 0 to
vdd with 30 ps edges through 100 ohm.

Measured (hand runs on the schematic at 4.2 GHz with static p, kit corner headers of the signoff
corners and crossings, bias, vco_buf and out_buf at commit f728664). Each entry is the count of
input cycles in four or five consecutive output periods, which were equal in every run. The chain
current is the average of its supply over those periods, without the clock source.

| Corner | p = 0 | p = 1 | p = 7 | p = 14 | p = 15 | Chain current |
|---|---|---|---|---|---|---|
| slow | 16 | 17 | 23 | 30 | 31 | 0.63 to 0.68 mA |
| typ | 16 | 17 | 23 | 30 | 31 | 0.69 to 0.75 mA |
| fast | 16 | 17 | 23 | 30 | 31 | 0.75 to 0.81 mA |
| slow_cold | 16 | 17 | 23 | 30 | 31 | 0.63 to 0.69 mA |
| ff_wcs | 16 | 17 | 23 | 30 | 31 | 0.75 to 0.81 mA |
| fast_hot_low | 16 | 17 | 23 | 30 | 31 | 0.68 to 0.74 mA |
| ss_bcs | 16 | 17 | 23 | 30 | 31 | 0.63 to 0.68 mA |

Every p from 0 to 15 was also run at slow, slow_cold, typ, fast and fast_hot_low, and each counted
16 + p in all its periods, with currents inside the ranges of the table.

The chain has no kit resistor or capacitor, so ff_wcs gives the same figures as fast and ss_bcs
as slow. A first sizing, with a weaker stage 3 pull-up and a larger local q inverter, divided
correctly at every corner but slow_cold, where cell 1 never swallowed (p = 1 counted 16, p = 7
counted 22, p = 15 counted 30).

| Clock stage on vco_buf's outputs | Result (slow corner unless stated) | Current |
|---|---|---|
| Each side ac coupled onto a self-biased inverter, cross-coupled inverters between the sides | held in one state | 0.23 mA |
| As above without the cross-coupled inverters | gain near 1 at 4.2 GHz, no clock | not taken |
| Two resistor-loaded nmos pairs of 6 or 8 um at about 0.3 mA each, then a self-biased inverter | 0.24 to 0.27 and 0.35 to 0.39 Vppd after the pairs, no clock | 0.9 mA |
| Two 12 um pairs with 1.1 k loads at about 0.6 mA each | 0.28 and 0.56 Vppd, clock held at 1.04 to 1.13 V | 1.4 mA |
| As above, typical corner | 0.89 Vppd, clock 0.57 to 1.23 V, no chain output | 1.84 mA |
| Pairs of 4, 4 and 6 um with 1.15 k loads at about 0.3, 0.3 and 0.6 mA, the last dc coupled to pmos-heavy inverters | 0.22 and 0.20 Vppd, then 0.16 Vpp a side, no clock | 1.0 mA |
| out_buf's circuit, loaded by the chain | output held at 0 V | not taken |

Why it missed: the CMOS chain divides 16 to 31 at 4.2 GHz at every corner and crossing with about
0.63 to 0.81 mA, under a quarter of the chain's budget, but only when its clock has full swing. At 1.14 V
the ss devices' thresholds add up to nearly the supply, so a self-biased inverter has a gain near 1
at 4.2 GHz at the slow corner and below 1 at slow_cold, and vco_buf's 240 to 300 mVppd must be
brought close to full swing by resistor-loaded stages first. Two such stages at 1.4 mA did not get
there at slow, nor at typical with 1.84 mA, and three smaller ones at 1.0 mA had a gain below 1 at
slow. The chain was also run only with static p, so the p
window and div_clk high time of the divider testbench were not measured. Where a clock stage lies
in the current budget is the open question for this chain, and the note on the CMOS divider chain
gives the runs.

## Attempt 9: a clock stage for the CMOS chain

What was tried: the chain of attempt 8, unchanged, clocked from vco_buf through a clock stage whose
gain is on vdd_osc, where the ss devices have about 0.3 V more overdrive than on the 1.2 V supply.
vco_buf's outputs are ac coupled onto a divider of vdd_osc and amplified by two resistor-loaded
nmos pairs. Each output of the second pair is ac coupled onto a self-biased inverter on vdd_osc,
and one side drives three more inverters on vdd_osc (the other side is a matched load). The last
inverter is on the 1.2 V supply and drives the chain's clock. Its gates see 0 to vdd_osc, inside
the 1.575 V rating, and its output swings within the 1.2 V domain. The note on the CMOS divider
chain gives every size. The stage was run in the divider testbench's setting of attempt 8 (ring
stand-in, bias cell, vco_buf with out_buf on the same outputs) with its own vdd_osc source, so
that its current could be read apart from vco_buf's. The decks are front9.sp with the stage in
clockstage9b.spice and the chain in cells_v2.spice.

Measured (hand runs on the schematic at 4.2 GHz with static p, kit corner headers of the signoff
corners and crossings, bias, vco_buf and out_buf at commit 07d197f, which are the blocks of attempt
8). Each entry is the count of input cycles in four or five consecutive output periods. The stage
current is the sum of its vdd_osc and 1.2 V supplies, and the 1.2 V part alone is given after it.

| Corner | p = 0 | p = 1 | p = 7 | p = 14 | p = 15 | Chain current | Stage current (1.2 V part) | Total |
|---|---|---|---|---|---|---|---|---|
| slow | 16 | 17 | 24 | 30 | 33, 33, 35, 33 | 0.59 to 0.67 mA | 2.22 mA (0.31 mA) | 2.81 to 2.89 mA |
| slow_cold | 16 | 17 | 23 (24 in the first period) | 30 | 31 | 0.63 to 0.68 mA | 2.11 mA (0.32 mA) | 2.73 to 2.79 mA |
| typ | 16 | 17 | 23 | 30 | 31 | 0.69 to 0.75 mA | 2.67 mA (0.34 mA) | 3.36 to 3.42 mA |
| fast | 16 | 17 | 23 | 30 | 31 | 0.75 to 0.81 mA | 3.18 mA (0.37 mA) | 3.94 to 4.00 mA |
| fast_hot_low | not run | 17 | not run | not run | 31 | 0.68 to 0.72 mA | 2.95 mA (0.33 mA) | 3.64 to 3.67 mA |
| ss_bcs | not run | 17 | not run | not run | 32 | 0.61 to 0.66 mA | 2.41 mA (0.32 mA) | 3.01 to 3.06 mA |
| ff_wcs | not run | 17 | not run | not run | 31 | 0.75 to 0.80 mA | 2.94 mA (0.37 mA) | 3.69 to 3.74 mA |

The crossings were run at p = 1 and p = 15 only. At slow the p = 15 periods were not equal (33,
33, 35 and 33 cycles), and the other entries were equal in every period counted.

Three other sizings were run and dropped. With the self-biased inverter at 3 and 1.5 um
and the matched side reduced to gate loads (clockstage9c.spice), the stage drew 1.95 mA at
slow_cold and 2.84 mA at fast, counted p = 1 right at slow_cold and fast, but at slow the clock
was high for 60 % of the cycle and every odd p counted one short (p = 1 gave 16, p = 7 gave 22).
With the second pair's tail raised from about 650 to 870 ohm as well (clockstage9d.spice), p = 1
counted 18 at slow_cold. A first form with only two inverters on vdd_osc (clockstage9a.spice)
left the clock at 0 to 0.56 V at slow, since the 12 um last inverter loaded the second one down to
0.33 to 1.05 V and its trip point on 1.14 V lay below that swing's middle.

Why it missed: the stage brings vco_buf's 240 to 300 mVppd to a clock of about 0 to vdd at every
corner run, which no stage of attempt 8 did at slow, and the chain counts every p run right at typ,
fast, fast_hot_low and ff_wcs. At slow the counts of p = 7 and p = 15 are too long, and at ss_bcs
p = 15 counts 32. At slow the clock is high for 54 % of the cycle, with 20 to 80 % edges of 37 ps
rising and 22 ps falling, close to the pulse clock of attempt 8 (50 %, 30 ps edges) that gave every
count right. The last inverter was then resized to move the high time at slow, and p = 7 counted
24 at 52.4 % (12 and 7 um), 51.7 % (11 and 7 um) and 50.9 % (10 and 7 um), and 22 at 49.6 % (10 and
8 um) (clockstage9e.spice to clockstage9h.spice). No high time in that range gives 23. With the
pulse clock of attempt 8 at slow (ideal_v2.sp with its high time changed), p = 7 counted 23 at 45,
48, 50 and 51 % and 24 at 52 %, so the pulse clock's window ends just above 51 %, and the real
clock's slower rising edge closes the window altogether. The chain's p path has almost no timing
margin at slow, and it must gain some before a clock stage can be judged. The current is over
the budget at fast (4.00 mA with the chain), fast_hot_low and ff_wcs, where the stage draws 2.94 to
3.18 mA and 3.5 mA leaves about 2.7 mA for it. At typ the total is 3.42 mA. The pairs' tails are
resistors, so their current and the second pair's swing (0.56 Vppd at slow, 1.18 Vppd at fast)
follow the corner. The inverters on vdd_osc also ring about 0.07 V above it on their edges, to
1.65 V at fast, over the 1.575 V rating. A stage with tails from the bias cell, less drive on
vdd_osc and a duty correction (the self-biased inverter's bias taken from a filtered copy of the
clock rather than from its own output) is the next form to try, behind a chain with more margin at
slow. The ring's own outputs, which swing more than vco_buf's, were not tried as the stage's input.

## Attempt 10: a CML first cell behind a clock buffer of its own, then a CMOS chain (form a)

What was tried: attempt 4's first cell (every latch a load, a data pair and a clock device for each
of the track and hold pairs, the clock devices' sources at ground) behind a clock buffer of its own.
Its q drives a CML-to-CMOS stage at 2.1 GHz and the three slower TSPC cells of attempt 8 (cells 2 to 4,
sizes of the note on the CMOS divider chain). Cell 1 gives no modulus output, so mi (cell 2's mo, a
CMOS level) and p0 meet in a small CMOS NAND whose output drives one data device of e1. That device
wins outright while the NAND output is high. e2 is then a plain latch, and p1 compares q and s with
vref from the middle of q. Both come from latches of equal swing (2.2 k at the p latches, 3.3 k at
the e latches with half the clock device). The CML-to-CMOS stage ac couples each side of q onto a
self-biased inverter (3 and 1.5 um, 40 k feedback), and the clock side then has two inverters. div_out
became div_clk = q4 or mo4 in a kit NOR and inverter. All of it runs on the 1.2 V supply. Hand runs were made on the schematic with
estimated wire loads and the kit corner headers that signoff writes. The front end was that of the divider testbench
(ring stand-in, bias cell, vco_buf with out_buf and 100 fF beside it, blocks at commit 77e5df7), with
2 ps steps and the divider on a supply of its own for its current.

Clock buffers tried, at slow with p = 1 (figures per side at the clock devices' gates):

| Buffer | Clock at the gates | Result | Divider current |
|---|---|---|---|
| nmos pair 12 um, 600 ohm loads, tail mirrored from vco_buf's reference (96 um, in triode at 0.095 V), outputs ac coupled (14 um square cap_cmim) onto a replica bias, clock devices 10 and 5 um | 0.51 to 0.61 V | cell 1 divides by 2, s never rises, p = 1 counts 16 | 2.1 mA |
| pmos pair, loads to ground, dc coupled, clock devices 3 and 1.5 um | 0.09 to 0.18 V, then 0.29 to 0.41 V with wider mirrors | pmos pair starved, cell 1 holds | 0.5 to 0.9 mA |
| nmos pair 12 um, 1 k or 2 k loads, 0.6 to 0.8 mA, ac coupled onto a divider bias of 0.46 or 0.57 V, clock devices 3 and 1.5 um | ±0.07 to ±0.08 V | latch current about 75 uA, cell 1 holds | 0.9 to 1.2 mA |
| as above with 10 and 5 um clock devices and 10 um square caps | ±0.056 V | p = 1 counts 21 or 16 | 1.9 to 2.2 mA |
| one nmos pair dc coupled to the clock devices (6 and 3 um), 2 k or 1.5 k loads | ±0.08 V around 0.56 or 0.59 V | no count or irregular | 1.2 to 1.7 mA |
| two nmos pairs, the first (12 um, 1.2 k, 0.5 mA) ac coupled, the second (8 um, 2 k, 0.6 mA) dc coupled to clock devices of 6 and 3 or 4 and 2 um | ±0.12 to ±0.14 V around 0.54 V | cell 1 holds | 1.5 to 1.7 mA |
| as above, second pair's loads 1.6 k, clock devices 6 and 3 um | 0.52 to 0.77 V | p = 1 counts 21 | 2.5 mA |
| as above, second pair's loads 1.8 k, clock devices 10 and 5 um | 0.49 to 0.69 V | p = 1 counts 17 | 2.5 mA |

The last buffer was kept. Its tails are nmos mirrors of
vco_buf's reference diode, whose current comes from the bias cell, so the dc-coupled clock level is
vdd less half the tail current times the rppd load, and the bias cell's current scales with the
inverse of rppd.

Measured with static p (hand runs, 3.5 ns and five output periods, each entry the counts of the
whole periods):

| Corner | p = 0 | p = 1 | p = 7 | p = 8 | p = 14 | p = 15 | Divider current |
|---|---|---|---|---|---|---|---|
| slow | 16 (4) | 17 (4) | 23 (3) | 24 (4) | 30 (4) | 31 (3) | 2.53 to 2.60 mA |

With p from the bench's ripple counter, launched on the falling edge of div_clk (two decks from
presets 15 and 8, 9 and 7 judged cycles), p entering the cells directly:

| Corner | Errors | Wrong counts (count for modulus) | Divider current | div_clk high time |
|---|---|---|---|---|
| slow | 6 of 16 | 16 for 17, 19 for 18, 23 for 19, 27 for 23, 31 for 27, 19 for 31 | 2.56 mA | 2.93 to 3.23 ns |

In cells 3 and 4 the wrong counts were the next cycle's bit, read after the new p had arrived.
Holding each p back through rppd and cap_cmim (6 um square) and two small inverters (about 0.55 ns
with 10 k, 1.1 ns with 20 k) removed those, but 17 still counted 16 and 18 counted 19 with 20, 30 or
40 k on p0. Cell 1 reads its enable 2.2 to 2.9 ns after div_clk rises, and its swallow came after the
edge of q1 that sets the next div_clk edge through the CML-to-CMOS stage, three TSPC cells and div_out
(about 1 ns), so the swallow fell into the next cycle (the note on the first cell's swallow interval).
div_clk was then taken from mo4 alone (a kit NOR with both inputs on mo4 and an inverter), which rises
about half a period of cell 4's clock after q4, and p3 was held back longer (40 k).

| Run (slow unless stated) | p delay, p0 / p1 and p2 / p3 | div_clk | Errors | Wrong counts | Current | High time |
|---|---|---|---|---|---|---|
| part a (moduli 16 to 24) | none | q4 or mo4 | 4 of 9 | 16 for 17, 19 for 18, 23 for 19, 27 for 23 | 2.57 mA | 2.93 to 3.23 ns |
| part b (25 to 31) | none | q4 or mo4 | 2 of 7 | 31 for 27, 19 for 31 | 2.56 mA | 2.94 to 3.00 ns |
| part a | 10 k on all | q4 or mo4 | 3 of 9 | 16 for 17, 19 for 18, 31 for 23 | 2.57 mA | 2.92 to 3.23 ns |
| part a | 20 k on all | q4 or mo4 | 2 of 9 | 16 for 17, 19 for 18 | 2.57 mA | 2.92 to 3.23 ns |
| part a | 30 k or 40 k / 20 k / 20 k | q4 or mo4 | 2 of 9 | as above | 2.57 mA | 2.92 to 3.23 ns |
| part a | 20 k on all | mo4 | 0 of 9 | | 2.57 mA | 2.00 to 2.03 ns |
| part b | 20 k on all | mo4 | 1 of 7 | 23 for 31 | 2.56 mA | 2.00 to 2.03 ns |
| part b | 20 k / 20 k / 40 k | mo4 | 0 of 7 | | 2.56 mA | 2.00 to 2.03 ns |
| part a, typ | 20 k / 20 k / 40 k | mo4 | 0 of 9 | | 3.23 mA | 1.96 to 1.97 ns |
| part a | 20 k / 20 k / 40 k | mo4 | 0 of 9 | | 2.57 mA | 2.00 to 2.03 ns |

The last two slow rows of parts a and b together judge every modulus from 16 to 31 once, with no error.

A finding on the way: a single-finger sg13_lv_pmos of 96 um by 0.25 um passed 29 uA at slow where 16
um passed 139 uA at the same bias, and the same 96 um with ng=6 passed 833 uA. Wide single-finger
pmos devices must be split into fingers. An nmos of 10 um single finger did not show this.

The fast runs failed to find an operating point with the divider powered, as the divider testbench
does at ff_wcs, and were rerun with the divider's supply ramped from zero in 0.2 ns.

| Run | p delay, p0 / p1 / p2 / p3 | div_clk | Errors | Wrong counts | Current | High time |
|---|---|---|---|---|---|---|
| part a, fast | 20 k / 20 k / 20 k / 40 k | mo4 | 2 of 9 | 23 for 19, 19 for 23 | 3.94 mA | 1.95 to 1.96 ns |

At fast, cell 3 read the next p2, so the RC hold (shorter with bcs resistors and fast devices)
leaves no margin there. With p2 also held by 40 k:

| Run | p delay, p0 / p1 / p2 / p3 | div_clk | Errors | Wrong counts | Current | High time |
|---|---|---|---|---|---|---|
| part a, fast | 20 k / 20 k / 40 k / 40 k | mo4 | 1 of 9 | 31 for 23 | 3.94 mA | not read |
| part a, slow | 20 k / 20 k / 40 k / 40 k | mo4 | 0 of 9 | | 2.57 mA | 2.00 to 2.03 ns |

At fast, cell 4 then read the next p3 even through 40 k, so an RC hold that is long enough at fast
and still short enough at slow was not found. The fast count was recounted from the saved
waveform with the last div_clk edge, which fell after the last input edge, left out.

Not run: slow_cold, ss_bcs, fast_hot_low and ff_wcs; part b at typ and fast; the high-time margin
sweep; the divider testbench through signoff. Static-p runs at typ and fast were made, but two
corners wrote into the same run folder at once, so their figures are not given. The clock-stage
current was not read apart from the divider's, because both are on one supply in these decks. vco_buf
is unchanged (500 ohm loads) and gave 0.25 Vppd at 4.2 GHz at slow into the new clock buffer and out_buf.

Where it stands: with its own two-stage clock buffer (1.1 mA of tails), attempt 4's first cell
divides at slow, and the chain counts every modulus 16 to 31 at 4.2 GHz at slow with p changing every
cycle (20 k / 20 k / 20 k / 40 k holds), and moduli 16 to 24 at typ. The divider draws 2.56 to
2.57 mA at slow, 3.23 mA at typ and 3.94 mA at fast, inside the 4.5 mA of the budget. It misses at
fast, where the RC holds are too short, and in two other ways. div_clk is high for only 1.95 to 2.03 ns, against 2.5 to 4 ns. The
p holds are RC stages whose margin was not measured: the bench's p window needs the cells'
read intervals, which these decks did not record. The cells, buffer and stages were not put in the netlist, and the divider bench, pll_top and the signoff cell lists are unchanged.

The attempts below on form (b) were hand runs on the schematic with kit corner headers of the signoff
corners and crossings, and with vco_buf, out_buf and the bias cell of commit 77e5df7 (the bias cell
with one added 100 uA output for the clock stage's tails). Run names are those of the hand-run
decks, which are not committed. Nothing below is in the netlist yet.

## Attempt 11: margin for the first cell's swallow at slow

What was tried: the TSPC chain of the note on the CMOS divider chain, rebuilt from its size table
(lib/cells.py), clocked by a pulse from 0 to vdd through 100 ohm with 50 ps ramps (30 to 31 ps
20 to 80 % at the chain's clock pin), static p, 2 ps steps, five output periods after 4 ns.

Measured at slow with the note's sizes: p = 7 counted 23 with 30 ps ramps (19 ps 20 to 80 %) at
50 %, as the note reports, but with 31 ps edges p = 1 counted 18, p = 3 18, p = 5 22 and p = 7 22
at 50 %, and p = 7 22 at 55 %. So with real edges there was no window at all.

Cell 1's timing at slow (times in input periods after the clock's rising edge): y falls at 0.15
and rises at 0.40, q rises at 0.37 and falls at 0.65, so q changes inside the low phase in which e1
reads it. mo of cell 1 rose at 0.85, s at 0.40 of the next period, sb at 0.67, after the clock had
fallen, and the flip-flop's b at 0.88. Cell 2's modulus output fell at 0.87 to 0.92, just ahead of
the clock edge that must no longer see it. Every step of the swallow used up its phase.

Changes, in the order tried:

| Change in cell 1 | p = 1 | p = 7 | Result |
|---|---|---|---|
| e2 and the p gate at twice the widths | 16 | 22 | mo loaded, later |
| local q inverter 3 and 1.5 um, e1 stage 2 at 4 um, e1 nmos at 3 um | 18 | 24 | x1 loaded, mo half charged over a high phase |
| p gate moved ahead of e2 (e2 latches NAND(mo, p) and holds sb itself), every cell | 18 (45 and 50 %), 16 (55 %) | 23 (45 %), 22 (50 and 55 %) | sb falls 0.25 period after the edge instead of 0.67 |
| as above, clock out inverters of cell 1 at kq = 2 | 17 (45, 50 %), 18 (55 %) | 23 (45 to 55 %) | cell 2's clock earlier |
| kq = 3 | 18 | 24 | q loaded |
| kq = 2, local q inverter 1.5 and 1 um | 17 | 23 | kept |
| kq = 2, local q inverter 2 and 2 um | 16 | 22 | |
| kq = 2, local q inverter 3 and 1.5 um | 17 | 22 | |

With the kept sizing (p gate ahead of e2 in every cell, kq = 2 and a 1 um local q nmos in cell 1),
the pulse clock at slow with 31 ps edges counted right at every high time tried:

| p | 43 % | 45 % | 50 % | 55 % | 57 % |
|---|---|---|---|---|---|
| 1 | 17 | 17 | 17 | 17 | 17 |
| 3 | 19 | 19 | not run | 19 | 19 |
| 5 | 21 | 21 | not run | 21 | 21 |
| 7 | 23 | 23 | 23 | 23 | 23 |
| 15 | 31 | 31 | not run | 31 | 31 |

The chain drew 0.69 to 0.71 mA at slow. The window is therefore at least 43 to 57 % at slow for the
odd p, where cell 1 swallows. slow_cold and edges of 40 ps were not run in this attempt.

## Attempt 12: a clock stage on the 1.2 V supply with tails from the bias cell

What was tried (lib/stage.py, deck front/s4/stage.spice): the bias cell gets a fourth 100 uA
output (ib_div, a copy of the ib_buf source and cascode), which feeds an nmos diode (4 um, l =
0.26 um) in the stage. vco_buf's outputs are ac coupled (96 fF cap_cmim, 20 k rppd) onto a divider
of vdd near 0.8 V, then three resistor-loaded nmos pairs (12 um, 1 k rppd loads) with mirror tails
of 0.6, 0.6 and 0.8 mA nominal, then a pair of 8 um nmos with an 8 um pmos mirror load at 0.4 mA.
Its single-ended output is ac coupled (54 fF) onto a self-biased inverter (4 and 2 um, 20 k rppd
feedback), and inverters of 4 and 2, 8 and 4 and 20 and 10 um drive the chain's clock.

| Form | Result at slow, p = 7 static | Stage current |
|---|---|---|
| Three pairs, each side ac coupled onto a self-biased inverter (3 and 1.5 um), then 4 and 2 and 12 and 6 um | 0.96 Vppd after the third pair, 0.43 Vpp after the self-biased inverter, clock 0.47 to 1.10 V | 2.33 mA |
| Mirror-load pair added, inverters 4 and 2, 4 and 2, 12 and 6 um | clock -0.03 to 1.15 V, 48 % high, 61 and 58 ps edges, counts 28, 24, 24 | 2.79 mA |
| Last two inverters 8 and 4, 20 and 10 um | 55.5 % high, 64 and 60 ps edges, counts 24 | 2.87 mA |
| Inverters 4 and 2, 4 and 2, 8 and 4, 20 and 10 um | clock -0.04 to 1.20 V, 49.7 % high, 44 and 37 ps edges, counts 23, 23 | 3.08 mA |

vco_buf gave 0.25 Vppd into the stage and out_buf at 4.2 GHz in these runs. The chain drew 0.59
mA. The last form is kept.

## Attempt 13: the chain behind its clock stage with p from the counter, slow corner

What was tried: the kept chain of attempt 11 behind the kept stage of attempt 12, in the setting of
the divider testbench (ring stand-in at 4.2 GHz through 830 ohm and 150 fF, bias cell with its
other loads, vco_buf with out_buf and 100 fF beside the stage), with p from a ripple counter of
kit flip-flops launched on the falling edge of div_clk through sg13g2_buf_2, two decks preset to
15 and 8 as in the testbench, 2 ps steps (lib/dyn.py). div_out was not rebuilt, so three
choices of the edge that the counter and launch flip-flops see were run.

| div_clk | Result at slow | Errors in 16 judged cycles |
|---|---|---|
| last cell's clock out (high 1.96 to 2.20 ns) | each count is the next cycle's modulus, so p takes effect one cycle early | 15 |
| as above, p taken into the chain by four sg13g2_dfrbp_1 on the rising edge | 17 counted 16, 18 counted 19 | 2 |
| last cell's clock out OR its modulus out (sg13g2_nor2_1 and sg13g2_inv_2, high 3.13 to 3.36 ns) | 17 counted 16, 18 counted 19 | 2 |

In the last form every modulus from 19 to 31 and 16 counted right. Both errors are p0 changes
that follow the modulus 16 cycle, where div_clk is low for only 0.68 ns: the new p0 reached the
chain 0.50 ns after the falling edge, 0.19 ns before the next rising edge of the last cell's
output, and cell 1 had already read the old bit. The chain drew 0.69 mA and the stage 3.09 mA
(bias tails, 0.6, 0.6, 0.8 and 0.4 mA nominal, plus the inverters), 3.78 mA together at slow. The
clock at the chain was high for 52.5 % with a 37 ps falling edge (the rising edge was not
measured in these decks).

Why it missed: the chain and its stage count right at slow when p is steady, and the clock stage
reaches full swing from vco_buf's 0.25 Vppd at slow, but with the testbench's falling-edge launch
cell 1 reads p0 for the next cycle before the new bit arrives after the shortest cycle. The read
of p by the TSPC cells falls at a different point of the output period than in the div23 cells,
and the p window of the divider testbench (measured from the div23 cells' pb nodes) was not
measured for this chain.

The same decks at typ and fast (last form of the table above):

| Corner | Errors in 16 judged cycles | div_clk high | Clock high, edges 20 to 80 % | Chain | Stage | Total |
|---|---|---|---|---|---|---|
| slow | 2 (17 counted 16, 18 counted 19) | 3.13 to 3.36 ns | 52.5 %, fall 37 ps | 0.69 mA | 3.09 mA | 3.78 mA |
| typ | 0 | 3.04 to 3.06 ns | 49.9 %, 29 and 22 ps | 0.77 mA | 3.94 mA | 4.71 mA |
| fast | 0 | 2.99 to 3.00 ns | 49.3 %, 22 and 17 ps | 0.84 mA | 4.65 mA | 5.49 mA |

The stage draws 1.6 mA more at fast than at slow, because the bias cell's current rises with the
bcs resistors and the inverters' charge current with the supply, so the divider with its stage is
about 1 mA over the 4.5 mA budget at fast. slow_cold, ss_bcs, fast_hot_low and ff_wcs were not run
behind the stage. The next steps are fewer or smaller pairs (the stage's 0.96 Vppd after the third
pair at slow leaves room to cut one pair or its current), tails taken from a supply-independent
share of the bias so that they do not grow at fast, and the p timing of attempt 13.

## Attempt 14: div_clk from m4 and c3, so that every bit of a word lands in one cycle

Where each cell reads its p bit was measured first on the kept chain alone (lib/readwin.py, runs
probe/rw_slow_p0, p1, p8 and p15: pulse clock at 4.2 GHz through 100 ohm, 50 % high, 50 ps ramps,
static p, slow corner). Times are in ns after the rising edge of the last cell's output (out).

| Signal | High from | High until | Same for p = 0, 1, 8, 15 |
|---|---|---|---|
| m4 (cell 4 reads p3) | 0.93 | 2.88 | yes |
| m3 (cell 3 reads p2) | 2.08 | 3.08 | yes |
| m2 (cell 2 reads p1) | 2.44 | 2.99 | yes |
| m1 (cell 1 reads p0), two pulses | 2.73 | 3.22 (3.45 with p0 = 1) | yes |

Every read lies between 0.93 and 3.45 ns after out rises, whatever the modulus, and the cycle
grows after the reads. Cell 1's swallowed input period, however, comes after the input edge that
makes the next rising edge of out (p = 1: c1 rises 0.78 ns before out, and its stretched low phase
ends 0.06 ns before out). So between two rising edges of out, bits 1 to 3 of a word set that cycle
but bit 0 sets the next one. This is why attempt 13 failed after the modulus 16 cycle, and no launch
edge can mend it while div_clk rises with out, because bit 0 of a word would have to be in place
before the reads of bits 1 to 3 of the word before it end.

What was tried: div_clk rises with m4, whose rising edge comes from the c3 falling edge after
cell 1's swallow, and falls at the first rising edge of c3 after m4 has fallen. A kit flip-flop
(sg13g2_dfrbp_1) clocked by c3 samples m4 (high from the c3 edge 1.68 ns after out to the first c3
edge after m4 falls), and div_clk = m4 OR (NOT c3 AND that sample) (sg13g2_inv_1 and
sg13g2_a21o_2, 20 fF load). The counter counts on the rising edge and the launch is unchanged
(kit flip-flops and sg13g2_buf_2 on the falling edge). Cycles are counted between rising edges of
div_clk and judged against p at that edge. Decks lib/dyn.py with DIVOUT=2, stage and chain of
attempt 13, runs dyn/d5.

Measured at slow (dyn/d5/slow_part0, slow_part1): 0 of 16 wrong, moduli 16 to 31. p changes 0.52
to 0.56 ns after out rises when div_clk falls just after out (0.05 ns after it), and 1.34 to 1.57
ns before the next rise of out when div_clk falls inside the cycle. So a bit changes at least 0.48
ns before m4 rises (0.93 ns in the chain alone, about 1.05 ns in this deck as div_clk rises 1.17
ns after out) and at least 0.8 ns after cell 1's read has ended (3.45 ns plus the cycle's length
less 3.81 ns). div_clk is high for 2.68 ns (moduli 16, 17, 24, 25) to 4.36 ns (moduli 23 and 31),
and low for 1.11 to 1.35 ns in the cycles of moduli 16 to 23 and 3.03 to 3.27 ns in those of 24 to 31.

The same decks at typ and fast (runs dyn/d5/typ_part0 and 1, fast_part0 and 1): 0 of 16 wrong at
each. div_clk high 2.73 to 4.40 ns at typ and 2.76 to 4.44 ns at fast. Chain 0.78 and 0.84 mA,
stage 3.94 and 4.65 mA, as in attempt 13.

Result: the counter sequence counts right at slow, typ and fast with p launched on the falling edge
of this div_clk. What is left: div_clk is high for more than 4 ns at moduli 22, 23, 30 and 31
(4.10 to 4.44 ns over the three corners), because its falling edge moves with the swallows of
cells 2 and 3, and in the cycles of moduli 16 to 23 it is low for only 1.11 to 1.35 ns at 4.2 GHz.

## Attempt 15: a clock stage within the current budget

What was tried (lib/front.py, static p, four output periods, runs front/s5a to s5g): pairs and
tails cut from the kept stage of attempt 12, slow first for the clock and fast for the current.

| Run | Stage | Slow | Stage mA, slow | Stage mA, fast |
|---|---|---|---|---|
| s5a | pair b removed, tails 0.6 and 0.6, mirror pair 0.3 mA | 0.54 Vppd after the second pair, op 0.22 to 0.91 V, clock 23 % high, no count | 2.00 | 3.35 (chain 0.84, counts 23) |
| s5c | as s5a, loads 1 by 5.4 um | 0.61 Vppd, clock 27 % high, no count | 1.84 | not run |
| s5d | three pairs, tails 0.5, 0.4 and 0.5, loads 1 by 4.5 um, mirror pair 0.3 mA | 0.69 Vppd, clock lost | 2.26 | not run |
| s5f | pair b removed, tails 0.6 and 0.8, mirror pair 0.4 mA | 0.60 Vppd, clock 37.5 % high, counted 24 for 23 | 2.35 | not run |
| s5g | pair b removed, tails 0.7 and 0.7, loads 1 by 4.5 um, mirror pair 0.4 mA, last inverter 16 and 8 um | 0.61 Vppd, clock -0.03 to 1.19 V, 46 to 48.5 % high, 43 to 44 and 39 ps edges, counts 23 (p = 7) and 16 (p = 0) | 2.24 | 3.49 (chain 0.84, counts 23 and 16, 50.6 % high) |

The mirror pair's tail is what the slow corner needs most (s5a, s5c and s5d lost the clock with it
at 0.3 mA, and s5f, with it at 0.4 mA but the 1 k loads, missed by one). s5g is kept: 4.33 mA with
the chain at fast with static p.

The s5g stage behind the chain with div_clk of attempt 14 and the counter sequence (lib/dyn.py,
DIVOUT=2, runs dyn/d6):

| Corner | Errors in 16 judged cycles | Clock high, edges 20 to 80 % | div_clk high | Chain | Stage | Total |
|---|---|---|---|---|---|---|
| slow | 0 | 52.4 %, 43 and 39 ps | 2.68 to 4.36 ns | 0.69 mA | 2.27 mA | 2.96 mA |
| fast | 0 | 50.6 %, 20 and 17 ps | 2.76 to 4.44 ns | 0.84 mA | 3.49 mA | 4.33 mA |

Result: held at slow and fast, 4.33 mA at fast against 4.5 mA. The stage still draws 1.2 mA more
at fast than at slow, since its tails follow the bcs resistors, so the margin is 0.17 mA. typ was
not run with this stage. The s5g stage gives 0.61 Vppd after its second pair at slow, and s5d
(0.69 Vppd after three pairs but a 0.3 mA mirror pair) lost the clock, so the swing margin at slow
has not been measured beyond these two points.

## Attempt 16: the crossings with the div_clk of attempt 14 and the s5g stage

What was tried: the decks of attempt 15's last table at slow_cold and ss_bcs (runs dyn/d6x).

| Corner | Errors in 16 judged cycles | Clock high, edges 20 to 80 % | div_clk high | Chain | Stage |
|---|---|---|---|---|---|
| slow_cold | 0 | 60.3 %, 33 and 32 ps | 2.67 to 4.35 ns | 0.70 mA | 2.33 mA |
| ss_bcs | 0 | 53.7 %, 43 and 39 ps | 2.68 to 4.36 ns | 0.70 mA | 2.52 mA |

Result: held at both. At slow_cold the chain's clock is high for 60.3 %, outside the 43 to 57 %
window that was measured at slow in attempt 11, and counted right in this run. The window at
slow_cold was not measured. typ, fast_hot_low and ff_wcs were not run with this stage.

## Where this leaves the row

The cell with clock devices as current sources is the first to give div_clk at 1.14 V, and its p
path divides at 4.2 GHz with 0.25 V a side at q. What it still lacks is a clock drive, and so a
current, that does not depend on the amplitude of the clock that arrives: either a limited swing
at each cell's clock output that matches vco_buf's, or clock devices whose current is set by a
replica at the top of the clock swing rather than at its middle. The single-ended references of the
swallow path also need to be taken from the signals that they compare, since cell 1's levels at
speed differ from the slower cells' (the note on the extra count at ff_wcs shows the same at fast
and cold). Attempt 7 removed those references, but a clock at the data's own levels steals too
little of a tail to make a latch hold unless it swings over the full data swing, which neither
vco_buf nor a cell's output at 4.2 GHz gives at slow.

A CMOS chain (attempt 8) divides at every corner and crossing with a full-swing clock and well
inside the current budget, which moves the open problem from the cells to the clock. A clock stage
with its gain on vdd_osc (attempt 9) brings vco_buf's output to about full swing at every corner,
but the chain still miscounts behind it at slow and ss_bcs, with too little timing margin for any
high time tried, and the stage's resistor tails take it over the current budget at fast. The chain's
p path at slow needs margin first, and the stage needs tails set by the bias cell.

Attempts 10 to 16 ran both forms of the plan on the 1.2 V supply. Form (a), a CML first cell behind
a two-stage clock buffer of its own ahead of three TSPC cells, counts every modulus at slow, but its
div_clk is high for only 2.0 ns and its RC holds on p are too short at fast (attempt 10). Form (b),
the TSPC chain with its p gate ahead of e2, behind a clock stage of two 12 um pairs and a
mirror-loaded pair with tails from the bias cell, counts every modulus with p changing every cycle
at slow, typ, fast, slow_cold and ss_bcs once div_clk rises with m4 and falls on the next rising
edge of c3 (attempts 14 to 16). It draws 4.33 mA with the chain at fast, inside 4.5 mA. Form (b) is
the one to put in the netlist. Before it goes in, div_clk needs a falling edge that leaves it
2.5 to 4 ns high at every modulus (4.10 to 4.44 ns at moduli 22, 23, 30 and 31) and at least 2 ns
low before the next rising edge (1.11 to 1.35 ns in the cycles of moduli 16 to 23), since the code,
bypass and p are launched on that edge. typ, fast_hot_low and ff_wcs have not been run with the
stage of attempt 15, and the high-time window at slow_cold has not been measured.

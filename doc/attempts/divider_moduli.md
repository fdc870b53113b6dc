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

# CMOS divider chain

A chain of four true single-phase clock (TSPC) 2/3 cells was built in hand runs to see whether a
CMOS divider reaches moduli 16 to 31 at 4.2 GHz on the 1.2 V supply (divider_moduli, attempt 8).
With a full-swing clock it divides correctly at every corner and crossing. A clock stage on vdd_osc
(attempt 9) gives a clock of about 0 to vdd from vco_buf at every corner run, but the chain behind it
still miscounts at slow and the stage draws too much at fast. Neither the cells nor the clock stage
are in the netlist.
Every figure here is from those runs on the schematic, with the kit corner headers of the signoff
corners and crossings, and bias, vco_buf and out_buf at commit f728664.

## Cell

Each cell keeps the logic of the div23 cell: q toggles on the rising clock edge unless s is high,
mo is mi and q latched while the clock is low, and s is mo latched while the clock is high, gated
by p. The two p latches are one TSPC flip-flop whose state is y (the complement of q), so the NOR
of q and s becomes the NAND of y and sb in the flip-flop's first stage. The e latches are
single-phase latches of two stages each, transparent while the clock is low (e1) or high (e2).
Every device is sg13_lv at l = 0.13 um, with as = ad = 0.34 um times the width and ps = pd = twice
the width plus 0.68 um.

| Group | Device (gate) | Width (um) | Scaled by | Reason |
|---|---|---|---|---|
| flip-flop stage 1 | pmos ck, in series with the pair below | 3 | k | carries the current of either parallel device |
| | pmos y, pmos sb, in parallel | 2 each | k | |
| | nmos y, nmos sb, in series | 2 each | k | two in series, twice the stage 2 width a device |
| flip-flop stage 2 | pmos ck (precharge) | 3 | k | |
| | nmos b, nmos ck, in series | 3 each | k | |
| flip-flop stage 3 | pmos c | 5 | k | y rises two stages after the clock, the cell's slowest edge |
| | nmos ck, nmos c, in series | 3 each | k | |
| local q | inverter from y, pmos and nmos | 1.5, 0.75 | kl | light load on y |
| clock out | two inverters from q | 2 and 1, then 4 and 2 | kq | keep the next cell's clock load off y |
| e1 stage 1 | pmos ck, in series with the pair below | 2 | ke | |
| | pmos mi, pmos q, in parallel | 2 each | ke | |
| | nmos mi, nmos q, in series | 1.5 each | ke | |
| e1 stage 2 | pmos ck and pmos x1 in series, nmos x1 | 2, 2, 1 | ke | mo is a dynamic node while the clock is high |
| e2 stage 1 | pmos mo | 1.5 | ke | mo alone, p comes after the latch |
| | nmos ck, nmos mo, in series | 2 each | ke | |
| e2 stage 2 | pmos x2 | 2 | ke | |
| | nmos ck, nmos x2, in series | 2 each | ke | |
| sb | NAND of s and p, pmos in parallel, nmos in series | 1.5 each | ke | p is static, so the gate adds one delay and no race |

| Cell | Input clock | k | ke | kq | kl |
|---|---|---|---|---|---|
| 1 | 4.2 GHz | 1.5 | 1 | 1 | 1 |
| 2 | 2.1 GHz or below | 1 | 2 | 0.5 | 1 |
| 3 | 1.05 GHz or below | 0.5 | 1 | 0.5 | 1 |
| 4 | 0.53 GHz or below | 0.5 | 0.5 | 0.5 | 1 |

The last cell's mi is tied to vdd, and mo of each cell is mi of the cell before it. Estimated wire
loads are 3 fF on each clock output, 2 fF on mo, 1 fF on y, sb, b and c, and 5 fF on the last
clock output. The chain output is taken as the rising edges of the last cell's clock output, one
in each period of 16 + p input cycles, and div_out was not rebuilt. The flip-flop and latch nodes
are dynamic, and the chain still counted correctly at fast_hot_low, the leakiest corner run.

## Sizing steps that failed

Each of these was seen at the slow corner or at slow_cold with the pulse clock described below.

- With q as the next cell's clock, taken straight from y, y rose about 200 ps after the clock edge.
  q then changed during the low phase in which e1 reads it, and cell 1 never swallowed (p = 1
  counted 16, p = 15 counted 28 or 30).
- With three nmos in series in e2 (clock, mo and p), s rose 111 ps after the clock edge and sb
  reached the flip-flop after its last read, so cell 1 never swallowed.
- With cell 2's e latches at ke = 1, mo of cell 2 reached only 0.90 V at cell 1, and 0.63 V with
  smaller e latches.
- With a stage 3 pull-up of 4 um and a local q inverter of 2 and 1 um scaled by k, every corner
  but slow_cold divided correctly. At slow_cold y rose about 90 ps and q fell about 140 ps after
  the clock edge, more than half a period, so e1 of cell 1 saw q change inside its read phase, mo
  rose in the wrong low phase and every odd p counted one short.

## Clock stage

No stage was found that turns vco_buf's output into a full-swing 4.2 GHz clock at the slow corner,
so every count in the attempt record uses a pulse clock. The stages tried were driven by the ring
stand-in, bias cell and vco_buf of the divider testbench, with out_buf on the same outputs.

| Stage | Result at 4.2 GHz (slow corner unless stated) | Current |
|---|---|---|
| Each side ac coupled (96 fF cap_cmim) onto a self-biased inverter (4 and 2 um, 20 k rppd), cross-coupled inverters of 1 and 0.5 um between the sides | the cross-coupled pair holds one state, no clock | 0.23 mA |
| As above without the cross-coupled pair | inverter output 0.11 Vpp for 0.12 Vpp in, 90 degrees late, no clock | not taken |
| Two resistor-loaded nmos pairs (8 um, about 2 k and 1.5 k, 0.3 and 0.4 mA), then a self-biased inverter | 0.27 and 0.39 Vppd after the pairs, no clock | 0.9 mA |
| Pairs of 6 um, 1.2 k loads, about 0.3 mA each, with or without cross-coupled 1.5 um pmos across the loads | 0.24 to 0.26 and 0.35 to 0.38 Vppd, no clock | 0.9 mA |
| Pairs of 12 um, 1.1 k loads, about 0.6 mA each | 0.28 and 0.56 Vppd, clock held at 1.04 to 1.13 V | 1.4 mA |
| As above, typical corner | 0.89 Vppd, 0.40 Vpp after the self-biased inverter, clock 0.57 to 1.23 V, no output from the last cell | 1.84 mA |
| out_buf's own circuit, loaded by the chain | its second inverter swings 0.53 to 1.09 V, output held at 0 V | not taken |
| Three pairs of 4, 4 and 6 um with 1.15 k loads at about 0.3, 0.3 and 0.6 mA, the last meant to steer fully and drive inverters of 4 and 1 um dc coupled | 0.22 and 0.20 Vppd after the first two pairs, 0.16 Vpp a side after the third, no clock | 1.0 mA |

With an ideal 4.2 GHz sine of 60 mV amplitude, three ac-coupled self-biased inverters in a row
(3 and 1.5 um, the last 4 and 2 um) each had a gain near 1 at the slow corner and below 1 at
slow_cold, where they drew 41 uA together. At 1.14 V and -40 C on ss devices the nmos and pmos thresholds add up to about the
supply, so an inverter held at its trip point has almost no gain. A stage that works must reach
close to full swing before its first inverter. Even at 1 GHz, where vco_buf gave 0.43 Vppd, the
two 6 um pairs reached only 0.58 and 0.83 Vppd, and the 4 um pairs at 0.3 mA had no gain at
4.2 GHz. The gain must then come from more current than the 1.4 mA of the two 12 um pairs, and
these runs do not show how much.

## Clock stage on vdd_osc

The stage of attempt 9 puts its gain on vdd_osc, where an inverter held at its trip point at slow
has a gain of about 2.3 at 4.2 GHz, against about 1 on the 1.2 V supply. Only the last inverter is
on the 1.2 V supply. The figures of this section are from the hand runs of attempt 9 on the
schematic, with bias, vco_buf and out_buf at commit 07d197f (the same blocks as at f728664)
and a vdd_osc source of the stage's own. Every device is sg13_lv at l = 0.13 um with the junction
areas of the chain's wrappers, resistors are rppd and capacitors cap_cmim. Estimated wire loads
are 2 fF on each pair input and output, 1 fF on each inverter node and 5 fF on the clock.

| Group | Device | Size | Reason |
|---|---|---|---|
| input coupling | cap_cmim, each side | 8 by 8 um (96 fF) | as out_buf, about eight times the pair's gate |
| | rppd to gbias, each side | 0.5 by 38 um (about 20 k) | corner far below 4.2 GHz |
| | gbias divider, rppd | 0.5 by 16 um and 0.5 by 24 um | gbias near 0.85 V on 1.425 V |
| | gbias decoupling, cap_cmim | 6 by 6 um | |
| pair a | nmos pair | 8 um each | |
| | tail, rppd | 2 by 3.6 um (about 500 ohm) | 0.48 mA at slow |
| | loads, rppd | 1 by 5.5 um (about 1.6 k) | outputs near 1.07 V, so pair b's tail stays near 0.4 V |
| pair b | nmos pair | 8 um each | |
| | tail, rppd | 2 by 4.6 um (about 650 ohm) | 0.6 mA at slow |
| | loads, rppd | 1 by 4.2 um (about 1.2 k) | 0.56 Vppd at slow, 0.84 Vppd at slow_cold |
| first inverters, each side | cap_cmim from pair b | 6 by 6 um (54 fF) | |
| | pmos, nmos | 4 and 2 um | self-biased, 3 and 1.5 um with gate loads as the second side gave a 60 % duty at slow |
| | feedback, rppd | 0.5 by 38 um | |
| on vdd_osc, clock side | inverters | 4 and 2, 4 and 2, 8 and 4 um | the second side ends after its first 4 and 2 um inverter as a matched load |
| on vdd | last inverter | 12 and 6 um | drives cell 1's clock gates, gates at 0 to vdd_osc |

| Corner | Pair b output | Clock | High time | Stage current |
|---|---|---|---|---|
| slow | 0.56 Vppd | -0.07 to 1.22 V | 54 % | 2.22 mA |
| slow_cold | 0.84 Vppd | -0.10 to 1.29 V | 52 % | 2.11 mA |
| typ | 0.90 Vppd | -0.09 to 1.34 V | 52 % | 2.67 mA |
| fast | 1.18 Vppd | -0.08 to 1.37 V | 52 % | 3.18 mA |

The inverters on vdd_osc ring about 0.07 V above vdd_osc on their edges (1.50 V at slow_cold,
1.65 V at fast), and the clock rises 0.08 to 0.15 V above vdd. At fast the last vdd_osc inverter's
output is over the 1.575 V rating on every edge, so this sizing is not usable there as it stands. Its operating point needs node guesses at vdd_osc/2
on the inverter nodes, without which the transient start failed at slow_cold.

At slow the clock's 20 to 80 % edges are 37 ps rising and 22 ps falling. With the last inverter
resized (10 to 12 um pmos, 6 to 8 um nmos) its high time moved from 54 % to 49.6 %, and p = 7
counted 24 down to 50.9 % and 22 at 49.6 %, never 23. The pulse clock at slow counted p = 7
right with high times of 45 to 51 % and one long at 52 %. The chain's p path at slow therefore has
almost no margin with a clock from a real stage, and cell 1's swallow timing (the read of q by e1
and of sb by the flip-flop) is the first thing to widen before the stage is tuned further.

## Rebuilding the runs

The chain runs used the kit corner headers of the corners and crossings, a pulse clock from 0 to
vdd with 30 ps edges through 100 ohm, static p from ideal sources, the chain supply ramped from 0
to vdd in 0.2 ns, a transient of 2 ps steps (119 a cycle) over 4 ns plus five output periods, and
counts of the clock's rising edges between consecutive rising edges of the last cell's output.
The chain current is the average of the chain supply over the counted periods. A pulse-clock run
of 20 ns took about 18 s of CPU.

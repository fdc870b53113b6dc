# Crossing runs

The locked corners put slow process with high temperature and fast process with low temperature.
The specification's ranges also allow the crossings below, at which each block's shortest bench is
run once, outside CI, by `make crossings` (configuration `crossings/gaitsynth_crossings.toml`).

| Corner | Process | vdd | vdd_osc | Temperature | Passives |
|---|---|---|---|---|---|
| slow_cold | ss | 1.14 V | 1.425 V | -40 C | wcs |
| fast_hot_low | ff | 1.14 V | 1.425 V | 125 C | bcs |
| ss_bcs | ss | 1.14 V | 1.425 V | 125 C | bcs |
| ff_wcs | ff | 1.26 V | 1.575 V | -40 C | wcs |

One run is a single bench at a single crossing:

```
signoff sim crossings/gaitsynth_crossings.toml BENCH --corner CROSSING --samples 0
```

`--samples 0` keeps the run to the nominal devices. Without it, the DTC bench also starts the ten
mismatch samples of the row dtc_inl_mismatch at the crossing, all at once. `make crossings` runs
every bench at every crossing this way, one bench at a time (`--jobs` raises that), and writes
`build/crossings/results.md` with each run's rows and every figure that the bench printed.

## Results

Every bench has run at every crossing, and each run names its commit. The circuits are the same in
commits 8fa1553 and 03eeba8, while the vco bench of 03eeba8 takes fewer time points a cycle and
shorter records. Every figure is schematic with estimated wire loads, except that the response runs
simulate the DTC from its extracted layout. Rows are the project's and the specification's rows of
the bench, and the plan's figures are the block budgets of the architecture's block table. The rows
bound to the slow corner (dtc_window, dtc_step_slow, outbuf_cold) are shown against their limits at
every crossing.

| Bench | Crossing | Commit | Figures | Against | Result |
|---|---|---|---|---|---|
| vco | slow_cold | 8fa1553 | 1.245 to 4.280 GHz over 8 banks, smallest overlap 6.70%, fine margin -1.87% (-0.38% low half, -1.87% high half), drift -2.66% (setting 55), largest coarse step 7.96%, Kvco 0.86 to 0.93 GHz/V, 470 mVppd, ring 1.71 mA, vco_buf 0.83 mA | 2.8 and 3.6 GHz, overlap 3%, fine margin 0, plan drift 3%, Kvco 0.4 to 0.8 GHz/V, 4.0 and 1.0 mA | range and overlap met, fine_margin missed as at the locked corners, Kvco above the plan |
| vco | slow_cold | 03eeba8 | 1.244 to 4.280 GHz over 8 banks, smallest overlap 6.66%, fine margin -1.93% (-0.44% low half, -1.93% high half), drift -2.70% (setting 55), largest coarse step 7.95%, Kvco 0.86 to 0.93 GHz/V, 470 mVppd, ring 1.71 mA, vco_buf 0.83 mA | as above | as on 8fa1553 |
| vco | fast_hot_low | 03eeba8 | 2.395 to 6.073 GHz over 4 banks, smallest overlap 7.21%, fine margin -2.11% (-1.82% low half, -2.11% high half), drift -4.20% (setting 24), largest coarse step 3.94%, Kvco 0.67 to 0.75 GHz/V, 458 mVppd, ring 2.15 mA, vco_buf 1.14 mA | as above | range and overlap met, fine_margin missed, drift over the plan, vco_buf over 1.0 mA |
| vco | ss_bcs | 03eeba8 | 2.067 to 5.114 GHz over 6 banks, smallest overlap 2.62% (settings 31 and 32), fine margin -4.60% (-3.72% low half, -4.60% high half), drift -4.27% (setting 35), largest coarse step 6.87%, Kvco 0.58 to 0.64 GHz/V, 428 mVppd, ring 2.08 mA, vco_buf 1.08 mA | as above | range met, band_overlap and fine_margin missed, drift over the plan, vco_buf over 1.0 mA |
| vco | ff_wcs | 03eeba8 | no figures from the bench, which stops on band 1 of bank 0 at 0.35 V (5 rising edges in its 3.58 ns record, 6 needed). Its saved sweeps give 1.619 to 5.805 GHz over 6 banks, smallest overlap 8.79% (settings 31 and 32), no order errors, Kvco 0.92 to 1.13 GHz/V over settings 20 to 40, 527 mVppd, ring 2.06 mA, vco_buf 0.96 mA | as above | range and overlap met, fine_margin and drift not measured, bench stops |
| outbuf | slow_cold | 8fa1553 | duty 47.12%, 24 of 24 cycles at full swing, 1.649 mA (1.88 mW) | 45 to 55%, swing 1, plan 2.5 mW | met |
| outbuf | fast_hot_low | 8fa1553 | duty 50.40% (49.88% at -40 C), full swing, 2.073 mA (2.36 mW) | as above | met |
| outbuf | ss_bcs | 8fa1553 | duty 51.07% (45.97% at -40 C), full swing, 1.738 mA (1.98 mW) | as above | met |
| outbuf | ff_wcs | 8fa1553 | duty 49.88%, full swing, 2.186 mA (2.75 mW) | as above | rows met, 2.75 mW over the plan's 2.5 mW |
| div | slow_cold | 8fa1553 | no div_clk after reset | modulus_errors 0 | missed, does not divide |
| div | fast_hot_low | 8fa1553 | no div_clk after reset | modulus_errors 0 | missed, does not divide |
| div | ff_wcs | 8fa1553 | 8 wrong counts of 16: every odd modulus counts one more (17 gives 18, 31 gives 32), chain 3.47 mA, div_clk high 2.84 to 3.01 ns | modulus_errors 0, plan 3.5 mA and 2.5 to 4 ns | missed (same figures in two runs) |
| div | ss_bcs | 03eeba8 | no div_clk after reset, chain 2.75 to 2.78 mA | modulus_errors 0 | missed, does not divide |
| dtc | slow_cold | 8fa1553 | no figures: the operating point gives NaN on every node (gmin and source stepping fail, trouble with node xdut.inb) | | not measured |
| dtc | fast_hot_low | 8fa1553 | INL 2.45 ps at code 800, span 811.2 ps, step 0.793 ps, latest edge 1.353 ns before div_clk falls, D0 0.738 ns, 351 uW | INL 4 ps, span 714 ps (plan 750 ps at fast), step 1.45 ps, margin 0.3 ns, plan 0.5 mW | met |
| dtc | ss_bcs | 8fa1553 | INL 0.64 ps, span 900.9 ps, step 0.881 ps, margin 0.953 ns, D0 1.052 ns, 306 uW | as above | met |
| dtc | ff_wcs | 8fa1553 | INL 1.07 ps, span 1095.4 ps, step 1.071 ps, margin 1.112 ns, D0 0.696 ns, 393 uW | as above | met |
| dtc | slow_cold | f636d38 | INL 0.49 ps at code 64, span 1252.7 ps, step 1.224 ps, latest edge 0.424 ns before div_clk falls, D0 1.231 ns, 283 uW | INL 4 ps, span 714 ps, step 1.45 ps, margin 0.3 ns, plan 0.5 mW | met |
| dtc | fast_hot_low | f636d38 | INL 2.50 ps at code 800, span 811.1 ps, step 0.793 ps, margin 1.353 ns, D0 0.738 ns, 351 uW | as above | met |
| dtc | ss_bcs | f636d38 | INL 0.72 ps at code 96, span 900.8 ps, step 0.881 ps, margin 0.953 ns, D0 1.052 ns, 306 uW | as above | met |
| dtc | ff_wcs | f636d38 | INL 1.07 ps at code 511, span 1095.4 ps, step 1.071 ps, margin 1.112 ns, D0 0.696 ns, 393 uW | as above | met |
| dtc | slow_cold | 61bef7b | INL 0.56 ps at code 543, span 1252.6 ps, step 1.224 ps, margin 0.424 ns, D0 1.231 ns, 281 uW | as above | met |
| dtc | fast_hot_low | 3189d3f | INL 2.50 ps at code 800, span 811.1 ps, step 0.793 ps, margin 1.353 ns, D0 0.738 ns, 351 uW | as above | met |
| dtc | ss_bcs | 3189d3f | INL 0.61 ps at code 128, span 900.9 ps, step 0.881 ps, margin 0.953 ns, D0 1.052 ns, 304 uW | as above | met |
| dtc | ff_wcs | 3189d3f | INL 1.07 ps at code 511, span 1095.4 ps, step 1.071 ps, margin 1.112 ns, D0 0.696 ns, 393 uW | as above | met |
| sampler | slow_cold | 67e80df | pin offset -27.32 ps, resolves in 1.430 ns, trim 59.6 ps (30.8 below and 28.8 above code 16) in 1.87 to 2.00 ps steps, 95.2 uW, out_buf behind it 46.26 to 48.97% duty and 1.88 mW | plan 2 ns, trim about ±24 ps in 1.5 ps steps, duty 45 to 55% | resolution and duty met, trim wider and coarser than the plan as at the locked corners |
| sampler | ff_wcs | 67e80df | pin offset -12.98 ps, resolves in 0.534 ns, trim 40.0 ps (20.8 below and 19.2 above code 16) in 1.25 to 1.34 ps steps, 146.6 uW, out_buf behind it 49.70 to 49.82% duty and 2.75 mW | as above, plan 2.5 mW for out_buf | resolution met, trim narrower than ±24 ps as at the fast corner, out_buf over 2.5 mW |
| sampler | fast_hot_low | 67e80df | pin offset -14.98 ps, resolves in 0.696 ns, trim 54.0 ps (28.0 below and 26.0 above code 16) in 1.67 to 1.79 ps steps, 115.6 uW, out_buf behind it 50.34 to 50.55% duty and 2.36 mW | as for slow_cold | resolution met, trim wider and coarser than the plan |
| sampler | ss_bcs | 67e80df | pin offset -25.74 ps, resolves in 1.100 ns, trim 68.4 ps (35.5 below and 32.9 above code 16) in 2.14 to 2.30 ps steps, 96.6 uW, out_buf behind it 49.25 to 49.80% duty and 2.00 mW | as for slow_cold | resolution met, trim wider and coarser than the plan |
| response | slow_cold | e89dfda | crossover 1.72 to 2.32 MHz, margin 60.2 deg or more; code 44, gain of PFD and pump at the lock point 60.1 uA at 0.617 V (lock point -14.0 ps), 65.5 uA at 0.4446 V (-15.0 ps), 53.5 uA at 0.7385 V (-13.5 ps) | 1.4 to 2.6 MHz, at least 50 deg | met |
| response | fast_hot_low | e89dfda | crossover 1.90 to 2.33 MHz, margin 61.2 deg or more; code 58, gain 105.5 uA at the preset (-3.8 ps), 101.5 uA at 0.4598 V (+2.3 ps), 87.9 uA at 0.7616 V (-8.3 ps) | as above | met |
| response | ss_bcs | e89dfda | crossover 2.66 to 3.11 MHz, margin 59.5 deg or more; code 66, gain 166.2 uA at the preset (-5.5 ps), 154.5 uA at 0.4635 V (-1.3 ps), 151.2 uA at 0.7675 V (-8.8 ps) | as above | response_bandwidth_high missed |
| response | ff_wcs | e89dfda | crossover 1.13 to 1.42 MHz, margin 61.2 deg or more; code 40, gain 36.8 uA at the preset (-19.4 ps), 30.5 uA at 0.4425 V (-27.9 ps), 33.5 uA at 0.7355 V (-15.3 ps) | as above | response_bandwidth_low missed |
| pump | ss_bcs | 8fa1553 | no figures from the bench. Its saved waveforms give a lock point beyond +10 ps at vctrl 0.35 V (net charge -4.56, -2.28 and -0.90 fC at -10, 0 and +10 ps, about +16 ps on a straight line), beyond +10 ps at 0.6 V (-0.13 fC at +10 ps) and at pump code 17, and 3.15 ps at 0.85 V | plan 3 ps lock-point offset | missed, bench stops |
| pump | fast_hot_low | 8fa1553 | no figures from the bench. Its saved waveforms give a lock point beyond +10 ps at vctrl 0.35 V (-1.89, -1.03 and -0.25 fC at -10, 0 and +10 ps, about +13 ps on a straight line), 3.98 ps at 0.6 V, 0.39 ps at 0.85 V, and just beyond +10 ps at code 17 (-0.02 fC at +10 ps) | plan 3 ps lock-point offset | missed, bench stops |
| pump | ff_wcs | 03eeba8 | no figures from the bench. Its saved waveforms give a lock point beyond -10 ps at vctrl 0.35 V (net charge 0.50, 0.86 and 1.23 fC at -10, 0 and +10 ps, about -24 ps on a straight line), beyond -10 ps at 0.6 V (0.07 fC at -10 ps, about -12 ps) and at code 17 (0.003 fC at -10 ps), and -0.49 ps at 0.85 V. Gain near lock 1.52 per ampere of Icp at 0.6 V | plan 3 ps lock-point offset | missed, bench stops |
| pump | slow_cold | 03eeba8 | no figures: the operating point of the bench's first deck fails (source stepping fails, trouble with xb0.xq_a in the bias cell). A copy of the bench with gmin stepping allowed gives a lock point of 4.11 ps at vctrl 0.35 V, 6.30 ps at 0.6 V, 1.53 ps at 0.85 V and beyond +10 ps at code 17 (-0.016 fC at +10 ps, about +10.6 ps on a straight line), gain near lock 3.02 per ampere of Icp at 0.6 V | plan 3 ps lock-point offset | not measured by the bench, lock point missed in the copy |
| vco | ss_bcs | 4d67d89 | 2.113 to 5.190 GHz, smallest overlap 4.20%, fine margin -3.44%, drift -3.96%, Kvco at the loop's setting 0.64 GHz/V, ring 2.11 mA, vco_buf 1.081 mA, 268 mVppd | overlap 3%, fine margin 0, plan drift 3%, vco_buf 1.0 mA | band_overlap met with the band current that follows the coarse current; fine_margin missed, drift over the plan, vco_buf over its budget |
| vco | ff_wcs | 4d67d89 | 1.668 to 5.961 GHz, smallest overlap 11.91%, fine margin -1.35%, drift -5.68%, Kvco at the loop's setting 1.08 GHz/V, ring 2.11 mA, vco_buf 0.961 mA, 294 mVppd | as above | runs through with records sized from the slowest setting; range and overlap met, fine_margin missed, drift over the plan |
| vco | slow_cold | 468681e | 1.281 to 4.317 GHz, smallest overlap 7.87%, fine margin -0.43%, drift +2.32% (setting 40), Kvco at the loop's setting 0.96 GHz/V, ring 1.77 mA, vco_buf 0.837 mA; trim steps 0.94 to 1.05%, codes 0 and 15 at -7.58 and +7.35%; window 0.4446 and 0.7385 V, 6.8 uA | overlap 3%, fine margin 0, plan drift 3%, trim 0.7 to 1.3% a step, window 0.45 and 0.75 V +-20 mV | range, overlap, trim and window met, fine_margin missed |
| vco | fast_hot_low | 468681e | 2.467 to 6.217 GHz, smallest overlap 8.27%, fine margin -2.15%, drift -4.86% (setting 23), Kvco at the loop's setting 0.72 GHz/V, ring 2.25 mA, vco_buf 1.143 mA, 298 mVppd; trim steps 0.86 to 0.89%, codes 0 and 15 at -6.70 and +6.34%; window 0.4598 and 0.7616 V, 18.3 uA | as above | range, overlap, trim and window met, fine_margin missed, drift over the plan, vco_buf over its budget |
| vco | ss_bcs | 07d197f | 2.110 to 5.181 GHz, smallest overlap 4.48%, fine margin -3.01%, drift -3.77% (setting 34), largest coarse step 5.24%, Kvco at the loop's setting 0.66 GHz/V, ring 2.16 mA, vco_buf 1.081 mA, 268 mVppd; trim steps 0.73 to 0.78%, codes 0 and 15 at -5.86 and +5.45%; window 0.4635 and 0.7675 V, 15.9 uA | as for slow_cold | range, overlap, trim and window met, fine_margin missed, drift over the plan but inside the trim's span, vco_buf over its budget |
| vco | ff_wcs | 07d197f | 1.704 to 5.999 GHz, smallest overlap 11.94%, fine margin -1.88%, drift -6.07% (setting 35), largest coarse step 4.65%, Kvco at the loop's setting 1.09 GHz/V, ring 2.18 mA, vco_buf 0.962 mA, 292 mVppd; trim steps 1.24 to 1.29%, codes 0 and 15 at -9.55 and +9.28%; window 0.4425 and 0.7355 V, 9.1 uA | as for slow_cold | range, overlap, trim and window met, fine_margin missed, drift over the plan but inside the trim's span |
| div | ff_wcs | f014336 | driven from vco_buf with out_buf beside the first cell, with the 700 ohm vco_buf that was tried and is not in the netlist: 8 wrong counts of 16, every odd modulus one short, chain 3.53 mA, div_clk high 2.84 ns | modulus_errors 0, plan 3.5 mA | missed |
| pump | slow_cold | 3acf3e4 | lock point 4.16, 6.34 and 1.51 ps at vctrl 0.35, 0.6 and 0.85 V, 10.67 ps at code 17, gain per ampere of Icp 2.21 to 3.21 | plan 3 ps, gain within +-10% | runs through without gminsteps=0; lock point over the plan, gain spread 37% |
| pump | fast_hot_low | 3acf3e4 | lock point 13.69, 3.98 and 0.39 ps, 10.74 ps at code 17, gain 2.05 to 2.75 | as above | lock point over the plan, within the sampler trim |
| pump | ss_bcs | 3acf3e4 | lock point 19.29, 11.75 and 3.14 ps, 11.14 ps at code 17, gain 3.77 to 5.20 | as above | lock point over the plan, within the sampler trim |
| pump | ff_wcs | 1e176d5 | lock point -27.12, -12.51 and -0.49 ps, -10.28 ps at code 17, gain 1.21 to 1.55 | as above | lock point at 0.35 V beyond the sampler trim's 21.2 ps below its centre |

The out_buf figures in parentheses come from the same bench at -40 C, which the row outbuf_cold
adds at every corner. The out_buf power is the bench's supply current times vdd.

The vco bench at slow_cold was run on both commits, and its figures moved by 0.06 percentage
points or less. The oscillator's fine_margin misses at every crossing that was measured, as at the
locked corners. At ss_bcs band_overlap misses as well, between settings 31 and 32 (bank 3 to
bank 4), where the slow corner misses it between settings 47 and 48. At both crossings at 125 C
and low supply a fixed setting drifts by about -4.2% from -40 to 125 C, against the plan's 3%.

The vco bench stops at ff_wcs in its own record check, after its sweeps at 0.35 and 0.85 V have
run. Each band is read over eight periods of its bank's top (3.58 ns for bank 0, whose top is
2.237 GHz), and that record holds six rising edges only where a band runs at three quarters or
more of the top. Band 1 of bank 0 runs at 1.657 GHz at 0.35 V, so its record holds five. The ff_wcs
figures in the table were read from the run's saved sweeps with the bench's own functions, and
band 1 of bank 0 was read over four periods instead of five. The 0.6 V runs and the temperature
runs never started, so fine_margin and the drift were not measured there. The Kvco given for
ff_wcs covers the settings whose range from 0.35 to 0.85 V reaches into 2.8 to 3.6 GHz, not the
bench's own choice of settings by their 0.6 V frequency.

The divider gives no div_clk at any of the three low-supply crossings (slow_cold, fast_hot_low and
ss_bcs), in the way that it fails at the slow corner (divider_moduli). At ss_bcs the modulus nodes
between the four cells keep one sign through the second half of the run. At ff_wcs the chain
divides, but every odd modulus counts one more, which is what a second swallow in the first cell
would give. A hand run at slow process and 1.425 V in the first loop counted 18 and 32 for p = 1
and 15 in the same way. The cause at ff_wcs has not been checked.

The pump bench stops at ss_bcs, fast_hot_low and ff_wcs in its measurement, after every simulation
of the bench has run, because the net charge does not cross zero within the bench's ±10 ps phase
steps. At vctrl 0.35 V the charge is negative at every step at the two crossings at 125 C, with
lock points near +13 and +16 ps, and positive at every step at ff_wcs, with a lock point near
-24 ps. The lock points in the table were read from each run's own waveform files with the
bench's integration and interpolation functions, and a lock point beyond the steps was extended on
the straight line through the two nearest steps. At the slow corner the same bench gives a
lock-point offset of 9.3 ps (pump_offset).

At slow_cold the pump bench stops in the operating point of its first deck, before any figure.
The bench's charge, current and force decks turn gmin stepping off (gminsteps=0), and at slow_cold
the direct iterations and source stepping both fail. An operating point of the same deck alone
with gmin stepping allowed converged (bias cell gate at 0.761 V, vmid at 0.592 V). A copy of the
bench with gminsteps=0 taken out of its decks then ran through and stopped in its measurement at
code 17, and its figures are those in the table. Whether the bench can allow gmin stepping at
every corner has not been checked.

The sampler bench gives the offset between the sampler's own pins, with clk behind the DTC's
output gate. The PFD sees the same two edges, so this is not the sampler's distance from the
pump's lock point, which the model bench measures at the three corners only. At ff_wcs the pump's
lock point at vctrl 0.35 V lies about 26 ps below its place at 0.85 V (pump bench), more than the
19.2 ps of trim above code 16 there.

The response bench takes the crossover over N = 22.4, 25.6 and 28.8 at the preset and at the
window comparator's two thresholds, with the gain of PFD and pump at the pump's lock point in the
loop's wiring at the code in use (pump code note). Its gain a code at the preset is 1.37 uA at
slow_cold and 1.82 uA at fast_hot_low, but 2.52 uA at ss_bcs and 0.92 uA at ff_wcs, against the
rule's 1.381 uA, so the crossover leaves the specification's band at those two crossings (pending
crossing_bandwidth). The same bench on commit 9329223, before the rule's constant was set from the
locked corners, gave 2.70 to 3.16 MHz at ss_bcs and 1.15 to 1.43 MHz at ff_wcs.

The sampler bench at slow_cold, the crossing at which out_buf stopped in the first loop, now sees
out_buf toggle at 3.6 GHz with 46.26 to 48.97% duty.

The DTC testbench of commit 8fa1553 stopped at slow_cold in its operating point, with NaN on
every node. The ramp and bridge nodes have no DC path while the input clock is low, and at -40 C
their leakage is lost in the matrix against the kit capacitors' 55 mOhm series resistors (note
"dtc: no operating point at slow_cold"). The testbench of commit f636d38 holds both nodes at vdd
through its operating point, as the DTC's reset leaves them, and runs through at every crossing.
The DTC itself is unchanged, and at the other three crossings its figures moved by at most
0.08 ps of INL and 0.1 ps of span. The DTC meets all its rows at every crossing. Its INL at
fast_hot_low (2.50 ps) is five times its value at the locked corners (0.45 to 0.50 ps), still
within the row, and comes from a smooth bow of the transfer that peaks near code 800.

The testbench of commit 61bef7b drives the code bits from sources in place of kit gates and a
flip-flop (note "dtc: testbench drivers that cost half the run"), and commit 3189d3f adds only a
note to it. On it the DTC's figures at the crossings moved by at most 0.11 ps of INL, 0.1 ps of
span and 2.4 uW, and each run took 196 to 257 s of CPU, against 420 to 562 s before.

### Commands

Every run was made in a copy of its commit, after `make all` there:

| Bench | Crossings | Commit | Command |
|---|---|---|---|
| outbuf | all four | 8fa1553 | `signoff sim crossings/gaitsynth_crossings.toml outbuf --corner CROSSING` |
| div | slow_cold, fast_hot_low, ff_wcs | 8fa1553 | `signoff sim crossings/gaitsynth_crossings.toml div --corner CROSSING` |
| dtc | all four | 8fa1553 | `signoff sim crossings/gaitsynth_crossings.toml dtc --corner CROSSING --samples 0` |
| vco | slow_cold | 8fa1553 | `signoff sim crossings/gaitsynth_crossings.toml vco --corner slow_cold`, with the bench's worker count set to one in the copy |
| pump | ss_bcs, fast_hot_low | 8fa1553 | `signoff sim crossings/gaitsynth_crossings.toml pump --corner CROSSING` |
| vco | slow_cold, fast_hot_low, ss_bcs, ff_wcs | 03eeba8 | `signoff sim crossings/gaitsynth_crossings.toml vco --corner CROSSING --samples 0` |
| div | ss_bcs | 03eeba8 | `signoff sim crossings/gaitsynth_crossings.toml div --corner ss_bcs --samples 0` |
| pump | slow_cold, ff_wcs | 03eeba8 | `signoff sim crossings/gaitsynth_crossings.toml pump --corner CROSSING --samples 0` |
| pump | slow_cold | 03eeba8 | the same command in a copy whose pump bench has gminsteps=0 taken out of its decks |
| sampler | all four | 67e80df | `signoff sim crossings/gaitsynth_crossings.toml sampler --corner CROSSING --samples 0` |

| vco | ss_bcs, ff_wcs | 4d67d89 | `signoff sim crossings/gaitsynth_crossings.toml vco --corner CROSSING` |
| div | ff_wcs | f014336 | `signoff sim crossings/gaitsynth_crossings.toml div --corner ff_wcs` |
| pump | slow_cold, fast_hot_low, ss_bcs | 3acf3e4 | `signoff sim crossings/gaitsynth_crossings.toml pump --corner CROSSING` |
| pump | ff_wcs | 1e176d5 | `signoff sim crossings/gaitsynth_crossings.toml pump --corner ff_wcs` |
| vco | slow_cold, fast_hot_low | 468681e | `signoff sim crossings/gaitsynth_crossings.toml vco --corner CROSSING` |
| vco | ss_bcs, ff_wcs | 07d197f | `signoff sim crossings/gaitsynth_crossings.toml vco --corner CROSSING` |
| dtc | all four, one at a time | f636d38 | `signoff sim crossings/gaitsynth_crossings.toml dtc --corner CROSSING --samples 0` |
| dtc | slow_cold | 61bef7b | `signoff sim crossings/gaitsynth_crossings.toml dtc --corner slow_cold --samples 0` |
| dtc | fast_hot_low, ss_bcs, ff_wcs | 3189d3f | `signoff sim crossings/gaitsynth_crossings.toml dtc --corner CROSSING --samples 0` |
| response | all four | 9329223, e89dfda | `signoff sim crossings/gaitsynth_crossings.toml response --corner CROSSING`, in the working tree of the commit with only documents changed |

The runs of 03eeba8 used the bench's own three workers for vco, and at most three simulator
processes ran at once.

The dtc runs of f636d38, 61bef7b and 3189d3f were made in a checkout of each commit without
`make all`, which the DTC testbench does not need.

The vco bench ran at every crossing on the ring with its trim (netlist of commit 468681e, the
same in commit 07d197f). The div bench that drives the chain from vco_buf has not run at
slow_cold, fast_hot_low and ss_bcs, where the chain gave no div_clk on the earlier bench, because
the chain still gives none at the slow corner.

## Earlier results

| Block, bench | Crossing | Result | Run |
|---|---|---|---|
| out_buf, sampler bench | slow process, 1.14 V, -40 C | stopped toggling at 3.6 GHz | crossing run of the sampler bench, first loop |
| out_buf, out_buf testbench | slow process, 1.14 V, -40 C | mended: duty 47.12%, 24 of 24 cycles at full swing; kept as the row outbuf_cold, run in CI | `signoff sim` outbuf, slow with at temp = -40 |
| out_buf, sampler bench's own deck | slow process, 1.14 V, -40 C | 46.26 to 48.97% after the mend | hand run of the deck |
| div23 chain, div bench | slow process at 1.425 V supply | toggles, but counts 18 and 32 for p = 1 and 15 | hand run |

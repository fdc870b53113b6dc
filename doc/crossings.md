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

The runs below were made on commit 8fa1553. Every figure is schematic with estimated wire loads.
Rows are the project's and the specification's rows of the bench, and the plan's figures are the
block budgets of the architecture's block table. The rows bound to the slow corner (dtc_window,
dtc_step_slow, outbuf_cold) are shown against their limits at every crossing.

| Bench | Crossing | Figures | Against | Result |
|---|---|---|---|---|
| vco | slow_cold | 1.245 to 4.280 GHz over 8 banks, smallest overlap 6.70%, fine margin -1.87% (-0.38% low half, -1.87% high half), drift -2.66% (setting 55), largest coarse step 7.96%, Kvco 0.86 to 0.93 GHz/V, 470 mVppd, ring 1.71 mA, vco_buf 0.83 mA | 2.8 and 3.6 GHz, overlap 3%, fine margin 0, plan drift 3%, Kvco 0.4 to 0.8 GHz/V, 4.0 and 1.0 mA | range and overlap met, fine_margin missed as at the locked corners, Kvco above the plan |
| outbuf | slow_cold | duty 47.12%, 24 of 24 cycles at full swing, 1.649 mA (1.88 mW) | 45 to 55%, swing 1, plan 2.5 mW | met |
| outbuf | fast_hot_low | duty 50.40% (49.88% at -40 C), full swing, 2.073 mA (2.36 mW) | as above | met |
| outbuf | ss_bcs | duty 51.07% (45.97% at -40 C), full swing, 1.738 mA (1.98 mW) | as above | met |
| outbuf | ff_wcs | duty 49.88%, full swing, 2.186 mA (2.75 mW) | as above | rows met, 2.75 mW over the plan's 2.5 mW |
| div | slow_cold | no div_clk after reset | modulus_errors 0 | missed, does not divide |
| div | fast_hot_low | no div_clk after reset | modulus_errors 0 | missed, does not divide |
| div | ff_wcs | 8 wrong counts of 16: every odd modulus counts one more (17 gives 18, 31 gives 32), chain 3.47 mA, div_clk high 2.84 to 3.01 ns | modulus_errors 0, plan 3.5 mA and 2.5 to 4 ns | missed (same figures in two runs) |
| dtc | slow_cold | no figures: the operating point gives NaN on every node (gmin and source stepping fail, trouble with node xdut.inb) | | not measured |
| dtc | fast_hot_low | INL 2.45 ps at code 800, span 811.2 ps, step 0.793 ps, latest edge 1.353 ns before div_clk falls, D0 0.738 ns, 351 uW | INL 4 ps, span 714 ps (plan 750 ps at fast), step 1.45 ps, margin 0.3 ns, plan 0.5 mW | met |
| dtc | ss_bcs | INL 0.64 ps, span 900.9 ps, step 0.881 ps, margin 0.953 ns, D0 1.052 ns, 306 uW | as above | met |
| dtc | ff_wcs | INL 1.07 ps, span 1095.4 ps, step 1.071 ps, margin 1.112 ns, D0 0.696 ns, 393 uW | as above | met |
| sampler | slow_cold | offset 1.30 ps, resolves in 1.263 ns, trim 58.7 ps (30.6 below and 28.1 above code 16) in 1.82 to 1.99 ps steps, 94.9 uW, out_buf behind it 46.26 to 48.97% duty and 1.88 mW | plan 3 ps offset, 2 ns, trim about ±24 ps in 1.5 ps steps, duty 45 to 55% | met, trim wider and coarser than the plan as at the locked corners |
| sampler | ff_wcs | offset -0.63 ps, resolves in 0.527 ns, trim 40.3 ps (21.2 below and 19.1 above code 16) in 1.25 to 1.39 ps steps, 146.5 uW, out_buf behind it 49.70 to 49.82% duty and 2.75 mW | as above, plan 2.5 mW for out_buf | offset and resolution met, trim narrower than ±24 ps as at the fast corner (40.1 ps), out_buf over 2.5 mW |
| pump | ss_bcs | no figures from the bench. Its saved waveforms give a lock point beyond +10 ps at vctrl 0.35 V (net charge -4.56, -2.28 and -0.90 fC at -10, 0 and +10 ps, about +16 ps on a straight line), beyond +10 ps at 0.6 V (-0.13 fC at +10 ps) and at pump code 17, and 3.15 ps at 0.85 V | plan 3 ps lock-point offset | missed, bench stops |
| pump | fast_hot_low | no figures from the bench. Its saved waveforms give a lock point beyond +10 ps at vctrl 0.35 V (-1.89, -1.03 and -0.25 fC at -10, 0 and +10 ps, about +13 ps on a straight line), 3.98 ps at 0.6 V, 0.39 ps at 0.85 V, and just beyond +10 ps at code 17 (-0.02 fC at +10 ps) | plan 3 ps lock-point offset | missed, bench stops |

The out_buf figures in parentheses come from the same bench at -40 C, which the row outbuf_cold
adds at every corner. The out_buf power is the bench's supply current times vdd. The DTC's INL at
fast_hot_low is five times its value at the locked corners (0.45 to 0.50 ps), though still within
the row.

The divider gives no div_clk at both low-supply crossings that were run (slow_cold and
fast_hot_low), in the way that it fails at the slow corner (divider_moduli). ss_bcs, which differs
from the slow corner only in its passives, was not run. At ff_wcs the chain divides, but every odd
modulus counts one more, which is what a second swallow in the first cell would give. A hand run
at slow process and 1.425 V in the first loop counted 18 and 32 for p = 1 and 15 in the same way.
The cause at ff_wcs has not been checked.

The pump bench stops at ss_bcs and fast_hot_low in its measurement, after every simulation of the bench has run,
because the net charge does not cross zero within the bench's ±10 ps phase steps. The lock points
in the table were read from the run's own waveform files with the bench's integration and
interpolation functions. At the slow corner the same bench gives a lock-point offset of 9.3 ps
(pump_offset).

The sampler bench at slow_cold, the crossing at which out_buf stopped in the first loop, now sees
out_buf toggle at 3.6 GHz with 46.26 to 48.97% duty.

The DTC run at slow_cold stops in its operating point. A hand run of the same deck with an
operating point alone, raised iteration limits and finer gmin and source stepping still gave NaN
on every node. Its log warns that the degeneration resistor xdut.xrs sees more than its model's
vmax, which the working run at ss_bcs also warns twice. The cause has not been found.

### Commands

Every run was made in a copy of the commit, after `make all` there:

| Bench | Crossings | Command |
|---|---|---|
| outbuf | all four | `signoff sim crossings/gaitsynth_crossings.toml outbuf --corner CROSSING` |
| div | slow_cold, fast_hot_low, ff_wcs | `signoff sim crossings/gaitsynth_crossings.toml div --corner CROSSING` |
| dtc | all four | `signoff sim crossings/gaitsynth_crossings.toml dtc --corner CROSSING --samples 0` |
| vco | slow_cold | `signoff sim crossings/gaitsynth_crossings.toml vco --corner slow_cold`, with the bench's worker count set to one in the copy |
| sampler | slow_cold, ff_wcs | `signoff sim crossings/gaitsynth_crossings.toml sampler --corner CROSSING` |
| pump | ss_bcs, fast_hot_low | `signoff sim crossings/gaitsynth_crossings.toml pump --corner CROSSING` |

## Earlier results

| Block, bench | Crossing | Result | Run |
|---|---|---|---|
| out_buf, sampler bench | slow process, 1.14 V, -40 C | stopped toggling at 3.6 GHz | crossing run of the sampler bench, first loop |
| out_buf, out_buf testbench | slow process, 1.14 V, -40 C | mended: duty 47.12%, 24 of 24 cycles at full swing; kept as the row outbuf_cold, run in CI | `signoff sim` outbuf, slow with at temp = -40 |
| out_buf, sampler bench's own deck | slow process, 1.14 V, -40 C | 46.26 to 48.97% after the mend | hand run of the deck |
| div23 chain, div bench | slow process at 1.425 V supply | toggles, but counts 18 and 32 for p = 1 and 15 | hand run |

## Not run

| Bench | Crossings not run | Reason |
|---|---|---|
| div | ss_bcs | the slow corner with bcs passives, expected to give no div_clk like the other two at 1.14 V |
| vco | fast_hot_low, ss_bcs, ff_wcs | one run took 75 minutes with one simulator process |
| pump | slow_cold, ff_wcs | one run takes 13 to 17 minutes, and the time went to the benches above |
| sampler | fast_hot_low, ss_bcs | as for the pump |

The runs shared the machine with other simulations and were held to two simulator processes at
once, so the oscillator bench ran with one worker instead of its three. The crossings stay on the
pending list (crossing_runs) until every bench has run at every crossing.

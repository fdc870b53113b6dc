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

## Results

Every figure below is schematic with estimated wire loads.

| Block, bench | Crossing | Result | Run |
|---|---|---|---|
| out_buf, sampler bench | slow process, 1.14 V, -40 C | stopped toggling at 3.6 GHz | crossing run of the sampler bench, first loop |
| out_buf, out_buf testbench | slow process, 1.14 V, -40 C | mended: duty 47.12%, 24 of 24 cycles at full swing; kept as the row outbuf_cold, run in CI | `signoff sim` outbuf, slow with at temp = -40 |
| out_buf, sampler bench's own deck | slow process, 1.14 V, -40 C | 46.26 to 48.97% after the mend | hand run of the deck |
| div23 chain, div bench | slow process at 1.425 V supply | toggles, but counts 18 and 32 for p = 1 and 15 | hand run |

## Not run

`make crossings` over the four corners above was started once, for the out_buf testbench alone,
while CI ran on the same machine. Under that load the first run did not finish within the
bench's 10 minutes, and the runs were stopped. The vco, div, dtc, pump and sampler benches have
not been run at these crossings, so the crossings stay on the pending list (crossing_runs).
The divider does not divide at the slow corner itself (divider_moduli), so its crossings at low
supply are expected to fail the same way.

# dtc: testbench drivers that cost half the run

The DTC testbench runs at every corner and again for every mismatch sample of dtc_inl_mismatch,
and took 372 to 446 s of CPU at typical on this shared machine. An ngspice profile (`rusage all`) of the testbench's deck with 14 codes at typical put
92% of the analysis time in loading the matrix, that is in evaluating the PSP devices, and 5% in
factoring and solving it. The run took about 500 accepted time points a period, and 29% of the
steps were rejected. The deck held 318 MOS devices, 138 in the DTC and 180 in the testbench's own
drivers: a sg13g2_or2_1 and a sg13g2_buf_2 on each code bit (100 devices), the sg13g2_dfrbp_1 that
launched codes 0 and full scale, the PFD flip-flop on the output, and a few inverters.

## Change

The code bits now come straight from PWL sources through 200 Ohm, and the code flip-flop and its
gates are gone. Its clock pin is added to the capacitor on the launch clock (33 fF in place of
30 fF, with 2.8 fF from the kit's Liberty at typical). The PFD flip-flop stays, because its clock
pin load changes with its state on every edge.

The old flip-flop path changed the code 0.534 ns after the falling edge of `in` at typical, inside
the DTC's reset window, which opens 0.27 ns after that edge. The sources changed the other codes
after 0.128 ns, before the window opened, so their falling plates went down, up and down again.
The delays do not see this, but the supply power did (330 uW against 348 uW in the window that the
figure takes). The sources now switch 600 ps after the falling edge of the source clock, which
lands every code at the time that the flip-flop path gave.

The deck with 14 codes took 150 s of CPU with the old drivers, 112 s without the gates and 78 s
without the flip-flop as well. The step control was left alone, because trtol 1 and reltol 1e-4
are what hold the delays to the step (note "dtc: delays that moved with the simulator step").

## Figures at typical

Each run is `signoff sim signoff/gaitsynth.toml dtc --corner typ --samples 0` on the schematic.
The third column is the testbench before the change with its maximum step at 0.5 ns instead of
1 ns, run on the same deck outside signoff, which gives the figures' own noise.

| Figure | Before (f636d38) | Before, 0.5 ns step | After (61bef7b) |
|---|---|---|---|
| inl_ps | 0.467 | 0.535 | 0.525 |
| inl_code | 448 | 511 | 448 |
| span_ps | 989.53 | 989.45 | 989.57 |
| step_ps | 0.96729 | 0.96720 | 0.96733 |
| latest_margin_ns | 1.0730 | 1.0731 | 1.0732 |
| d0_ns | 0.84243 | 0.84244 | 0.84238 |
| alt_error_ps | 0.085 | 0.073 | 0.133 |
| bypass_ps | 179.13 | 179.13 | 179.16 |
| power_uw | 348.05 | 348.31 | 348.15 |
| cpu_s | 446 | 418 | 220 |

The delay of no code moved by more than 0.076 ps between the first and the last column, while the
smaller step alone moved codes by up to 0.172 ps. Only alt_error_ps came out above the old
testbench's runs (0.073 to 0.098 ps, three runs), by 0.035 ps, which is under a twentieth of a step
and has no row. The CPU figures come from a machine shared with other runs, and the same
testbench took 372 s and 446 s in two runs there.

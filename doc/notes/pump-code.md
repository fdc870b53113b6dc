# Pump current code

The pump current is set by a 7-bit binary-weighted code, icp[6:0]. Each bit switches 2^k source
units and 2^k sink units, and each unit is ib/25 (0.5 uA with the nominal 12.5 uA from the bias
cell). The reference diodes are 25 units each, and every unit group has its own switch in series,
scaled with the group so that the drop matches that of the reference switch. Icp is code times the
unit current, with no unit always on, so code 0 turns the pump off.

| Port | Description |
|---|---|
| icp0 to icp6 | code bits, 1.2 V from kit buffers, static while the loop runs |
| ib | bias current from the bias cell (ib_cp) |

## Code rule

The loop gain Icp_eff Kvco / N must stay within 10% of DESIGN_GAIN = 2500 A Hz/V at every corner,
band and N. Icp_eff = GAIN_A Icp, where GAIN_A is the small-signal gain of the PFD and pump at the
pump's lock point per ampere of Icp, with the PFD driven as in the loop. The logic sets

    code = round(DESIGN_GAIN / (GAIN_A UNIT_A Kvco / N)) = round(1.810e9 / (Kvco / N))

with Kvco measured at the chosen band. The code is kept at 17 or above, so rounding moves the gain
by 3% or less. That covers Kvco / N from 14.2 to 108.6 MHz/V, against 18 to 107 MHz/V from the
oscillator's spread (0.53 to 2.4 GHz/V) over N = 22.4 to 28.8. `model/pump_code.py` gives the
constants and `pump_code(kvco_hz_per_v, n_ratio)`, which raises outside that range. The logic's
PUMP_UNIT, PUMP_GAIN and PUMP_DESIGN are the same numbers (tests/test_pump_code.py).

## Gain in the loop's wiring

GAIN_A is the local slope of net charge per cycle against spacing, over the cycles within 12 ps of
the pump's lock point, with ref_buf, the extracted DTC at code 512, PFD, pump and sampler wired as
in phase_path, the pump at the rule's code and vctrl held (`phase_frame.measure_gain`), divided by
the code and by UNIT_A. Spacing is div_dtc - ref_pfd at the PFD's pins. The model and response
benches measure it at the preset and at the window comparator's two thresholds, where the trim
tracking lets the loop rest.

| Corner | Code | Preset: vctrl, lock point, gain | Lower threshold | Upper threshold | Gain a code at the preset |
|---|---|---|---|---|---|
| typ | 52 | 0.607 V, -13.1 ps, 70.1 uA | 0.451 V, -9.0 ps, 71.6 uA | 0.7485 V, -15.0 ps, 64.2 uA | 1.348 uA |
| slow | 69 | 0.623 V, -15.8 ps, 87.5 uA | 0.462 V, -10.4 ps, 86.7 uA | 0.765 V, -17.0 ps, 82.9 uA | 1.268 uA |
| fast | 39 | 0.596 V, -6.7 ps, 59.4 uA | 0.444 V, -8.0 ps, 55.6 uA | 0.738 V, -8.9 ps, 53.8 uA | 1.524 uA |

(response bench, `signoff sim` at each corner, commit 9329223, codes of the rule before GAIN_A was
set from these runs; schematic PFD, pump and sampler, extracted DTC.) UNIT_A = 0.573 uA is the mean
of the pump bench's unit current at the three corners (0.567, 0.502 and 0.651 uA), and GAIN_A = 2.41
is the mean gain a code at the preset, 1.380 uA, over UNIT_A. Each corner is within 10.4% of that
mean at the preset, and over the window the gain a code falls by up to 9.5% from the preset at
the upper threshold. The filter keeps its crossover within 2 MHz +-30% for a 20% gain error (see
the filter note).

The pump bench's own gain (gain_ratio at 0.6 V: 2.36 typ, 2.55 slow, 2.23 fast per ampere of its
up current) comes from a deck whose inverters drive both PFD inputs alike; it is the pump's figure,
and the model's pump curve, but not the rule's constant.

At two crossings the gain a code leaves the rule's one constant: 2.52 uA at ss_bcs and 0.92 uA at
ff_wcs at the preset, 0.76 uA at ff_wcs at the lower threshold (response bench, commit e89dfda), so
the crossover misses there (pending crossing_bandwidth).

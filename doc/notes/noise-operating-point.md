# Operating point of the jitter row

The jitter row is judged where the loop sits in run. With trim tracking on, as it is after reset,
the tracking loop steps the ring's trim whenever vctrl crosses either threshold of vctrl_win, so
vctrl stays between the two thresholds while the loop holds lock. The jitter bench therefore
measures the window's thresholds at its own corner (the vco bench's two runs: an operating point
of the bias cell with vctrl_win on its vlo and vhi, then a sweep of vctrl_win alone at those
levels), and judges dtc_on_ps and fallback_ps at the worst of the lower threshold, Vmid (0.6 V)
and the upper threshold. The ring's trim is held at its reset code (8) throughout.

Kvco, the PFD and pump gain, the ring's gain from its filtered gate line and the residue of a
noiseless replay are measured at each of these points. The ends of the fine range, 0.35 and
0.85 V, are still run and printed, because the loop may settle there for the moment after a band
search, before tracking has stepped the trim.

| Figure | Meaning |
|---|---|
| win_lo_v, win_hi_v | thresholds of vctrl_win at the corner |
| dtc_on_ps, fallback_ps | the worst of win_lo, 060 and win_hi |
| worst_vctrl_v, fallback_worst_vctrl_v | vctrl of that worst case, DTC on and in fallback |
| dtc_on_TAG_ps, fallback_TAG_ps | each case, TAG one of win_lo, 060, win_hi, 035, 085 |
| kvco_TAG_mhz_per_v, pump_gain_TAG_ua, gate_gain_TAG_mhz_per_mv, loop_gain_TAG_pct, crossover_TAG_mhz | the gains of each case |
| ring_ps, bias_ps, pump_ps, filter_r1_ps, ... | each source at worst_vctrl_v |

## Judged at the ends of the fine range

The bench first took the worst of 0.35, 0.6 and 0.85 V. At the slow corner that was 0.85 V, where
Kvco falls to 447 MHz/V and the PFD and pump gain to 72.2 uA, so the loop gain is 55% of its
design value and the ring's noise is least suppressed. That point lies outside the range that
tracking holds in run, so the figure described a moment after a band search rather than the
synthesizer in operation. The row is now judged at the window's thresholds and Vmid, and the
ends are printed apart.

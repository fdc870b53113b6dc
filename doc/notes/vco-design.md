# Ring oscillator and buffer

ring_vco is a three-stage differential ring of npn13G2 pairs (two emitters each) on vdd_osc. Each output node has an 830 ohm rppd resistor to vdd_osc in parallel with a PMOS load (36u/0.26u), a 150 fF cap_cmim and 8 fF of estimated wire. A replica half stage with a seventh of the tail current and a seventh of the load sets the PMOS gate (vbp) through an amplifier, so that the drop at full tail current stays 0.35 V below vdd_osc. The load conductance then follows the tail current and the frequency rises with it.

The tail current is seven times the current in the tail reference. That current is the band current (4 units of 10 uA, plus 1, 2 and 4 units switched by b0, b1 and b2) and the part of the fine current that vctrl steers into it. The band switches are NMOS devices in series with the NMOS mirror units, so the 1.2 V band bits turn them fully on while the summing node sits near 1 V. The fine current (about 33 uA, mostly constant, with a twentieth of the band current) feeds a PMOS pair of 2u/0.5u. One gate is vctrl and the other a 0.6 V reference made from ibias and rppd. A rising vctrl steers more of it into the tail reference.

vco_buf is one npn CML stage (0.55 mA, 500 ohm loads) driven directly by the ring, followed by NMOS source followers (175 uA each) that bring the output common mode down to about 0.73 V.

## Ports

| Cell | Port | Description |
|---|---|---|
| ring_vco | vdd_osc, vss | 1.5 V supply, ground |
| ring_vco | vctrl | fine control, 0.35 to 0.85 V, frequency rises with it |
| ring_vco | ibias | 100 uA into the cell from bias (ib_vco) |
| ring_vco | b0, b1, b2 | band, 1.2 V CMOS, b0 the LSB |
| ring_vco | outp, outn | ring outputs, common mode near 1.35 V |
| vco_buf | ibias | 100 uA from bias (ib_buf) |
| vco_buf | inp, inn | from ring_vco outp, outn |
| vco_buf | outp, outn | to div23 and out_buf, common mode near 0.73 V |

The vctrl pin is the gate of one 2u/0.5u PMOS, about 5 fF from an AC run at typical, before the wire to the filter.

## Testbench

The vco testbench (benches/vco.py) includes bias, ring_vco and vco_buf. The band bits and the bias enable come from kit sg13g2_buf_2 cells, vctrl comes through 10 kohm, and each buffer output carries two 2u/0.13u NMOS input pairs and 10 fF of wire. A differential charge kick starts the ring.

After the kick the frequency settles with a time constant of about 5 ns. It is slowest in band 0 at the slow corner, where it is still 0.07% high at 12 ns and 0.01% high at 19 ns. The frequency is therefore taken from rising zero crossings of the buffer's differential output between 12 and 19.5 ns, which holds at least 10 cycles (trap, maximum step 4 ps). A run whose two halves differ by more than 0.05% fails. This window reads within 0.005% of the 10 to 25 ns window used before, and in band 0 at the slow corner both read about 0.04% high.

| Runs | vctrl (V) | Temperature |
|---|---|---|
| every band | 0.35 and 0.85 | corner |
| bands whose range holds 3.5625 GHz (band 4 if none does) | 0.6 | corner |
| loop band | 0.6 | -40 and 125 C |

The loop band is the band that holds 3.5625 GHz with its 0.6 V frequency nearest to it. The gain of each band is the slope between its two ends. The slow corner already sits at 125 C and the fast corner at -40 C, so there the loop band's own 0.6 V run serves as one end of the drift. Swing, output common mode and supply currents are read in the fastest run.

A corner takes 19 runs at slow and fast and 20 at typical, with three at once, and 390 to 550 s of CPU. With three points in every band and a 10 to 25 ns window it took 760 to 960 s.

The operating point converges only by gmin stepping. The deck sets itl1=1000 and gminfactor=2 and gives node guesses for the bias cell. Source stepping was then needed in one of the 58 runs of the three corners (typical, -40 C), against 10 of 24 at the fast corner with the default gminfactor of 10.

The 4 ps step gives 50 points a cycle up to 5 GHz. Against a 2 ps step it reads 0.02% low at 3.14 GHz and 0.2% low at 7.5 GHz, the fast corner's top (33 points a cycle).

## Results

The vco testbench was run at the three corners (schematic, with estimated wire loads). Frequencies are in GHz.

| Band | typ 0.35 V | typ 0.85 V | slow 0.35 V | slow 0.85 V | fast 0.35 V | fast 0.85 V |
|---|---|---|---|---|---|---|
| 0 | 2.345 | 2.970 | 1.787 | 2.102 | 3.142 | 4.193 |
| 1 | 2.664 | 3.377 | 2.036 | 2.392 | 3.567 | 4.763 |
| 2 | 3.054 | 3.770 | 2.323 | 2.679 | 4.105 | 5.304 |
| 3 | 3.454 | 4.139 | 2.612 | 2.951 | 4.662 | 5.808 |
| 4 | 3.839 | 4.484 | 2.888 | 3.207 | 5.196 | 6.275 |
| 5 | 4.200 | 4.806 | 3.148 | 3.448 | 5.697 | 6.710 |
| 6 | 4.538 | 5.109 | 3.392 | 3.674 | 6.162 | 7.117 |
| 7 | 4.854 | 5.394 | 3.622 | 3.889 | 6.596 | 7.500 |

| Figure | typ | slow | fast | Limit |
|---|---|---|---|---|
| fmin_ghz | 2.345 | 1.787 | 3.142 | at most 2.8 |
| fmax_ghz | 5.394 | 3.889 | 7.500 | at least 3.6 |
| overlap_min_pct | 5.24 | 1.45 | 7.90 | at least 3 |
| gain, bands 0 to 7 (MHz/V) | 1080 to 1433 | 534 to 711 | 1808 to 2398 | |
| swing_mvppd (top band, 0.85 V) | 472 | 456 | 462 | at least 300 |
| out_cm_v | 0.731 | 0.666 | 0.808 | 0.65 to 0.85 |
| ring_ma (top band, 0.85 V) | 4.07 | 3.43 | 4.91 | |
| buf_ma | 1.01 | 0.90 | 1.15 | |
| loop_band | 2 | 6 | 0 | |
| loop band at 0.6 V (GHz) | 3.462 | 3.571 | 3.602 | |
| drift_pct, -40 to 125 C | -9.92 | -11.16 | -10.92 | |
| fine_range_pct | 20.69 | 7.91 | 29.18 | |
| band_step_pct | 11.56 | 6.84 | 15.80 | |
| drift_margin_pct | -0.79 | -10.09 | +2.45 | |

The fast corner misses fmin (3.142 GHz in band 0) and the slow corner misses the band overlap (1.45% between bands 6 and 7). The gain is 1.1 to 1.4 GHz/V at typical against 400 to 800 MHz/V planned, and it halves at the slow corner and nearly doubles at the fast corner. The drift margin is the fine range less the band step and the drift, so a band held from -40 to 125 C keeps its lock only at the fast corner. The spread and a way to cover it are described in vco-corner-spread.md.

# Ring oscillator and buffer

ring_vco is a three-stage differential ring of npn13G2 pairs (two emitters each) on vdd_osc. Each output node has a 1.7 kohm rppd resistor to vdd_osc in parallel with a PMOS load (24u/0.26u), a 55 fF cap_cmim, 8 fF of estimated wire and the capacitor bank. A replica half stage with a seventh of the tail current and a seventh of the load sets the PMOS gate (vbp) through an amplifier, so that the drop at full tail current stays at the swing reference below vdd_osc. The load conductance then follows the tail current and the frequency rises with it.

Each tail carries 4.7 times the current of the tail reference (xn_tref). That current is the coarse current plus the part of the fine current that vctrl steers into it. The coarse current is 47.5 uA from ibias, plus 3.5, 7 and 14 uA switched by bank0 to bank2 and about 0.7, 1.4 and 2.7 uA switched by b0 to b2. The switches are NMOS devices in series with the NMOS mirror units, so the 1.2 V bits turn them fully on. A quarter of the coarse current feeds a PMOS pair (4u/0.5u) with 9 kohm source resistors and wells of their own. One gate is vctrl and the other a 0.6 V reference from ibias and rppd, so a rising vctrl steers more of it into the tail reference.

Every ring node carries three bank capacitors (3u, 4.3u and 6.1u square cap_cmim, about 14, 28 and 57 fF), each to vss through an NMOS switch of 2u, 4u or 8u. The switches are driven by inverters on vdd_osc, so a bank bit at 1.2 V turns its capacitors off and the switch gates see the full 1.5 V when on. A set bank bit both removes capacitance and adds tail current, which makes the eight bank steps close to equal in ratio (12 to 14% at typical).

The swing reference is 20 uA through 12.6 kohm of rppd and 4.6 kohm of rhigh. The rhigh part cancels the ring's own temperature drift, as described in the note on drift of a fixed setting.

vco_buf is one npn CML stage (0.55 mA, 500 ohm loads) driven directly by the ring, followed by NMOS source followers (175 uA each) that bring the output common mode down to about 0.73 V.

## Coarse settings

The coarse setting is s = 8 bank + band, from 0 to 63. The bank steps are larger than the whole span of the eight bands, so the frequency rises with s at every corner, and adjacent settings overlap through the fine range.

| Setting | bank2 bank1 bank0 | b2 b1 b0 | Bank capacitors on | Coarse current |
|---|---|---|---|---|
| 0 | 000 | 000 | all three | 47.5 uA |
| 7 | 000 | 111 | all three | 52.2 uA |
| 8 | 001 | 000 | bits 1 and 2 | 51 uA |
| 63 | 111 | 111 | none | 76.7 uA |

## Ports

| Cell | Port | Description |
|---|---|---|
| ring_vco | vdd_osc, vss | 1.5 V supply, ground |
| ring_vco | vctrl | fine control, 0.35 to 0.85 V, frequency rises with it |
| ring_vco | ibias | 100 uA into the cell from bias (ib_vco) |
| ring_vco | b0, b1, b2 | band, 1.2 V CMOS, b0 the LSB |
| ring_vco | bank0, bank1, bank2 | capacitor bank, 1.2 V CMOS, bank0 the LSB |
| ring_vco | outp, outn | ring outputs, common mode near 1.3 V |
| vco_buf | ibias | 100 uA from bias (ib_buf) |
| vco_buf | inp, inn | from ring_vco outp, outn |
| vco_buf | outp, outn | to div23 and out_buf, common mode near 0.73 V |

The vctrl pin is the gate of one 4u/0.5u PMOS, about 10 fF, before the wire to the filter.

## Testbench

The vco testbench (benches/vco.py) includes bias, ring_vco and vco_buf. The band and bank bits and the bias enable come from kit sg13g2_buf_2 cells, vctrl comes through 10 kohm, and each buffer output carries two 2u/0.13u NMOS input pairs and 10 fF of wire. A differential charge kick starts the ring.

Each run holds one bank and steps the band from 0 to 7 in segments of 10 ns after a first 10 ns, and reads each band from the rising zero crossings of the buffer's differential output in the last 4 ns of its segment. A band whose two half records differ by more than 0.05% fails the run. The run plan is:

| Runs | vctrl (V) | Temperature |
|---|---|---|
| every bank | 0.85, then 0.35 | corner |
| every bank with a setting whose fine range overlaps 2.8 to 3.6 GHz | 0.6 | corner |
| the banks of the settings whose 0.6 V frequency lies nearest 2.8, 3.5625 and 3.6 GHz | 0.6 | -40 and 125 C (the corner's own run serves at its own temperature) |

The bench prints the tuning table (f at 0.35, 0.6 and 0.85 V for every setting, with a dash where the middle was not run) and writes it as tuning.csv with the plot. The figures are:

| Figure | Meaning |
|---|---|
| fmin_ghz, fmax_ghz | lowest and highest frequency of the table |
| overlap_min_pct | smallest overlap of adjacent settings in setting order, f(s, 0.85 V) against f(s + 1, 0.35 V) |
| order_errors | adjacent settings whose frequency does not rise with s at 0.35 or 0.85 V |
| usable_settings | settings whose 0.6 V frequency lies in 2.8 to 3.6 GHz |
| kvco_min_mhz_per_v, kvco_max_mhz_per_v | slope from 0.35 to 0.85 V over the usable settings |
| loop_setting, kvco_loop_mhz_per_v | the setting nearest 3.5625 GHz at 0.6 V and its slope |
| drift_pct | largest drift from -40 to 125 C at 0.6 V among the usable settings of the drift runs, with its sign |
| coarse_step_pct | largest step between adjacent settings that touches a usable setting, at 0.35 or 0.85 V |
| fine_margin_low_pct, fine_margin_high_pct | smallest margin over the usable settings of the half from 0.35 to 0.6 V, and from 0.6 to 0.85 V, against half the coarse step plus the size of the drift plus fref/4 |
| fine_margin_pct | the smaller of the two |
| swing_mvppd, out_cm_v | buffer output in the fastest setting |
| ring_ma, buf_ma | largest supply currents of ring_vco and vco_buf |

The operating point converges only by gmin stepping. The deck sets itl1=1000 and gminfactor=2 and gives node guesses for the bias cell.

A whole corner holds 26 to 28 runs of 84 ns. On a shared machine with the load near 10 on 8 cores, a run took about 6.5 minutes at a 4 ps step, so a corner takes about 50 minutes with three runs at once.

## Results

The slow corner's runs at 0.85 V (schematic, estimated wire loads, benches/vco.py with the corner's header and netlist) gave, in GHz:

| Bank | Band 0 | Band 1 | Band 2 | Band 3 | Band 4 | Band 5 | Band 6 | Band 7 |
|---|---|---|---|---|---|---|---|---|
| 0 | - | 1.6796 | 1.7033 | 1.7236 | 1.7504 | 1.7690 | 1.7918 | 1.8118 |
| 1 | 1.8606 | 1.8824 | 1.9063 | 1.9272 | 1.9541 | 1.9735 | 1.9965 | 2.0170 |
| 2 | 2.1148 | 2.1375 | 2.1619 | 2.1839 | 2.2113 | 2.2314 | 2.2547 | 2.2761 |
| 3 | 2.3637 | 2.3871 | 2.4118 | 2.4342 | 2.4616 | 2.4829 | 2.5064 | 2.5285 |
| 4 | 2.7283 | 2.7527 | 2.7778 | 2.8011 | 2.8288 | 2.8511 | 2.8753 | 2.8981 |
| 5 | 3.0429 | 3.0679 | 3.0934 | 3.1175 | 3.1454 | 3.1684 | 3.1931 | 3.2165 |
| 6 | 3.4496 | 3.4755 | 3.5016 | 3.5265 | 3.5552 | 3.5792 | 3.6045 | 3.6288 |
| 7 | 3.8408 | 3.8672 | 3.8937 | 3.9192 | 3.9481 | 3.9728 | 3.9986 | 4.0233 |

Setting 0 had too few crossings in its record for a reading (6, against the 7 then asked for), which led to the present minimum of 5 cycles. The frequency rises with the setting throughout. The bands of a bank span 7 to 8%, and the steps between banks at the same vctrl are 5.0 to 7.9%, largest from bank 3 to bank 4, where bit 2's capacitor replaces bits 0 and 1.

At the fast corner the same runs rise with the setting throughout, from 3.037 GHz (setting 0) to 7.594 GHz (setting 63) at 0.85 V. At 0.35 V setting 0 gives 2.536 GHz, every setting overlaps the next by 5.83% or more, and the gain is 1.00 to 1.33 GHz/V over settings 0 to 47 (about 1.15 GHz/V near 3.6 GHz).

Single-band runs of the same netlist (hand decks of the testbench) gave:

| Corner | Setting | 0.35 V | 0.6 V | 0.85 V | Lower half | Upper half | Gain |
|---|---|---|---|---|---|---|---|
| typ | 0 | 1.832 | 2.000 | 2.166 | 8.4% | 8.3% | 667 MHz/V |
| slow | 48 | 3.146 | 3.310 | 3.448 | 5.0% | 4.2% | 604 MHz/V |

The slow corner's fine range is about half of typical, most likely because the fine pair and the loads have less headroom at 1.425 V. Against the steps around setting 48 (7.2 to 7.9%), half a step, the drift and fref/4 need about 5.1 to 5.5% a half, so the fine margin is still short by roughly 0.1 to 1.3% there.

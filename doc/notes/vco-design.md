# Ring oscillator and buffer

ring_vco is a three-stage differential ring of npn13G2 pairs (two emitters each) on vdd_osc. Each output node has a 1.7 kohm rppd resistor to vdd_osc in parallel with a PMOS load (24u/0.26u), a 55 fF cap_cmim, 8 fF of estimated wire and the capacitor bank. A replica half stage with a seventh of the tail current and a seventh of the load sets the PMOS gate (vbp) through an amplifier, so that the drop at full tail current stays at the swing reference below vdd_osc. The load conductance then follows the tail current and the frequency rises with it.

Each tail carries 4.7 times the current of the tail reference (xn_tref). That current is the coarse current plus the part of the fine current that vctrl steers into it. The coarse current is 47.5 uA from ibias, plus 3.5, 7 and 14 uA switched by bank0 to bank2, plus the band current switched by b0 to b2. The band units mirror a tenth of the coarse current (xp_bcopy into xn_bref), one, two and four eighths of it, so each band step adds about 1.25% of the coarse current in every bank and band 7 about 9.6%. The switches are NMOS devices in series with the NMOS mirror units, so the 1.2 V bits turn them fully on. About a quarter of the coarse current at trim code 8 feeds a PMOS pair (4u/0.5u) with 9 kohm source resistors and wells of their own. One gate is vctrl and the other a 0.6 V reference from ibias and rppd, so a rising vctrl steers more of it into the tail reference.

Every ring node carries three bank capacitors (3u, 4.2u and 5.9u square cap_cmim, about 14, 26 and 52 fF), each to vss through an NMOS switch of 2u, 4u or 8u. The switches are driven by inverters on vdd_osc, so a bank bit at 1.2 V turns its capacitors off and the switch gates see the full 1.5 V when on. A set bank bit both removes capacitance and adds tail current. Bits 1 and 2 are a little smaller than twice and four times bit 0, which shortens the carries into banks 2, 4 and 6, where a bank step would otherwise exceed the span of the bands and the fine range (see the note on band current and the order of the coarse settings).

The swing reference is 20 uA through 12.6 kohm of rppd and 4.6 kohm of rhigh. The rhigh part cancels the ring's own temperature drift, as described in the note on drift of a fixed setting.

vco_buf is one npn CML stage (0.55 mA, 500 ohm loads) driven directly by the ring, followed by NMOS source followers (175 uA each) that bring the output common mode down to about 0.73 V.

## Coarse settings

The coarse setting is s = 8 bank + band, from 0 to 63. The bank steps are larger than the whole span of the eight bands, so the frequency rises with s at every corner, and adjacent settings overlap through the fine range.

| Setting | bank2 bank1 bank0 | b2 b1 b0 | Bank capacitors on | Coarse current |
|---|---|---|---|---|
| 0 | 000 | 000 | all three | 47.5 uA |
| 7 | 000 | 111 | all three | about 52 uA |
| 8 | 001 | 000 | bits 1 and 2 | 51 uA |
| 63 | 111 | 111 | none | about 79 uA |

## Ports

| Cell | Port | Description |
|---|---|---|
| ring_vco | vdd_osc, vss | 1.5 V supply, ground |
| ring_vco | vctrl | fine control, 0.35 to 0.85 V, frequency rises with it |
| ring_vco | ibias | 100 uA into the cell from bias (ib_vco) |
| ring_vco | b0, b1, b2 | band, 1.2 V CMOS, b0 the LSB |
| ring_vco | bank0, bank1, bank2 | capacitor bank, 1.2 V CMOS, bank0 the LSB |
| ring_vco | t0, t1, t2, t3 | frequency trim, 1.2 V CMOS, t0 the LSB, code 8 after reset |
| ring_vco | outp, outn | ring outputs, common mode near 1.3 V |
| vco_buf | ibias | 100 uA from bias (ib_buf) |
| vco_buf | inp, inn | from ring_vco outp, outn |
| vco_buf | outp, outn | to div23 and out_buf, common mode near 0.73 V |

The vctrl pin is the gate of one 4u/0.5u PMOS, about 10 fF, before the wire to the filter. The
window comparator adds about 5.5 fF. The trim and the window are described in the note on
oscillator tracking.

## Testbench

The vco testbench (benches/vco.py) includes bias, ring_vco and vco_buf, and loads vco_buf as the synthesizer does: the first div23 cell (its modulus input tied as at the end of the chain, its outputs loaded with 20 fF each for the second cell), out_buf into 100 fF, and 10 fF of wire on each output. The band and bank bits and the bias enable come from kit sg13g2_buf_2 cells and vctrl comes through 10 kohm. A differential charge kick starts the ring.

Each run holds one bank and steps the band upwards in segments of 6 ns of settling plus the record, after a first 9 ns, and reads each band from the rising zero crossings of the ring's differential output (rp, rn). The swing and common mode are read at the buffer's output. The record holds ten periods of the slowest setting of the run. A band whose two half records differ by more than 0.2% fails the run. The run plan is:

| Runs | vctrl (V) | Temperature |
|---|---|---|
| probes of band 7 of every bank and of band 0 of every swept bank | 0.85 and 0.35 | corner |
| every bank up to one past the first whose top reaches 3.6 GHz | 0.85, then 0.35 | corner |
| every bank with a setting whose fine range overlaps 2.8 to 3.6 GHz | 0.6 | corner |
| the banks of the settings that band search can pick (range touching 2.7 to 3.7 GHz, their neighbours and the three watched settings) | 0.35, 0.6 and 0.85 | -40 and 125 C (the corner's own table serves at its own temperature) |

The bench prints the tuning table (f at 0.35, 0.6 and 0.85 V for every swept setting, with a dash where the middle was not run) and writes it as tuning.csv with the plot. It writes the tables at -40 and 125 C in the same format as tuning_cold.csv and tuning_hot.csv. The figures are:

| Figure | Meaning |
|---|---|
| fmin_ghz, fmax_ghz | lowest and highest frequency of the table |
| overlap_min_pct | smallest overlap of adjacent settings in setting order, f(s, 0.85 V) against f(s + 1, 0.35 V) |
| order_errors | adjacent settings whose frequency does not rise with s at 0.35 or 0.85 V |
| usable_settings | settings whose 0.6 V frequency lies in 2.8 to 3.6 GHz |
| kvco_min_mhz_per_v, kvco_max_mhz_per_v | slope from 0.35 to 0.85 V over the usable settings |
| loop_setting, kvco_loop_mhz_per_v | the setting nearest 3.5625 GHz at 0.6 V and its slope |
| drift_pct | largest drift from -40 to 125 C at 0.6 V among the usable settings of the watched ones (nearest 2.8, 3.5625 and 3.6 GHz), with its sign |
| coarse_step_pct | largest step between adjacent settings that touches a usable setting, at 0.35 or 0.85 V |
| fine_margin_low_pct, fine_margin_high_pct | smallest margin over the usable settings of the half from 0.35 to 0.6 V, and from 0.6 to 0.85 V, against half the coarse step plus the size of the drift plus fref/4 |
| fine_margin_pct | the smaller of the two |
| swing_mvppd, out_cm_v | buffer output in the fastest setting |
| ring_ma, buf_ma | largest supply currents of ring_vco and vco_buf |
| temperature_tables_cpu_s, cpu_s | CPU of the runs at -40 and 125 C, and of the whole bench |

The operating point converges only by gmin stepping. The deck sets itl1=1000 and gminfactor=2 and gives node guesses for the bias cell.

A sweep of a whole bank takes about 50 s of CPU at slow. A corner takes 1500 to 2600 s of CPU and 9 to 13 minutes with three runs at once. The tables at -40 and 125 C take 640 to 1650 s of it, most at typ, where both temperatures are run over three to four banks (see the results below).

## Results

The vco bench (`signoff sim` at each corner, schematic with estimated wire loads) gave the figures
below. The typ and slow runs ran on commit 401cdbe, whose records held seven periods of the slowest
setting, read at vco_buf's output. The fast and crossing runs ran on commit 4d67d89, which reads ten
periods at the ring's own outputs. The netlists are the same in both.

| Figure | typ | slow | fast | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| fmin_ghz | 1.880 | 1.471 | 2.604 | 2.113 | 1.668 |
| fmax_ghz | 5.569 | 4.089 | 7.767 | 5.190 | 5.961 |
| overlap_min_pct | 7.60 (settings 31 and 32) | 4.07 (47 and 48) | 13.17 (22 and 23) | 4.20 (31 and 32) | 11.91 (46 and 47) |
| order_errors | 0 | 0 | 0 | 0 | 0 |
| kvco_loop_mhz_per_v | 870 (setting 34) | 575 (setting 55) | 1101 (setting 14) | 643 (setting 33) | 1076 (setting 35) |
| drift_pct | -4.53 | -2.07 | -6.64 | -3.96 | -5.68 |
| fine_margin_pct | -2.23 | -2.02 | -0.90 | -3.44 | -1.35 |
| swing_mvppd | 303 | 265 | 353 | 268 | 294 |
| ring_ma | 2.08 | 1.93 | 2.18 | 2.11 | 2.11 |
| buf_ma | 1.008 | 0.899 | 1.151 | 1.081 | 0.961 |
| cpu_s | 2575 | 1883 | 1530 | 1825 | 2176 |
| temperature_tables_cpu_s | 1650 | 883 | 642 | 861 | 733 |

At slow the bands of a bank span 8.6% (bank 0) to 6.3% (bank 7) at 0.85 V, and the frequency rises
by at least 0.80% from one setting to the next (settings 60 and 61 at 0.85 V). The swing is that of
vco_buf into the first divider cell and out_buf at the fastest setting (4.09 GHz at slow).

The crossing runs used `signoff sim` with the crossings configuration. At ff_wcs the bench now runs
through, which its record of eight periods of each bank's top did not allow before.

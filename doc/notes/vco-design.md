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

The vco testbench (benches/vco.py) includes bias, ring_vco and vco_buf. The band bits and the bias enable come from kit sg13g2_buf_2 cells, vctrl comes through 10 kohm, and each buffer output carries two 2u/0.13u NMOS input pairs and 10 fF of wire. A differential charge kick starts the ring. The frequency is taken from rising zero crossings of the buffer's differential output between 10 and 25 ns (trap, maximum step 4 ps). A run whose two halves differ by more than 0.1% fails. Every band is run at vctrl 0.35, 0.6 and 0.85 V. The band that holds 3.5625 GHz nearest its centre is also run at -40 and 125 C at vctrl 0.6 V, for the drift figure.

## Results

The table gives the frequency in GHz at vctrl 0.35 and 0.85 V from the vco testbench (schematic, with estimated wire loads). The runs of bands 5 to 7, the fast corner's bands 2 to 7 and the drift runs had not finished when this was written, so fmax, the drift and the currents are not yet recorded.

| Band | typ 0.35 V | typ 0.85 V | slow 0.35 V | slow 0.85 V | fast 0.35 V | fast 0.85 V |
|---|---|---|---|---|---|---|
| 0 | 2.345 | 2.970 | 1.787 | 2.102 | 3.143 | 4.193 |
| 1 | 2.664 | 3.377 | 2.036 | 2.392 | 3.567 | 4.763 |
| 2 | 3.054 | 3.770 | 2.323 | 2.679 | 4.105 | |
| 3 | 3.454 | 4.139 | 2.612 | 2.951 | | |
| 4 | 3.839 | 4.484 | 2.888 | 3.207 | | |
| 5 | 4.200 | | 3.148 | | | |

At typical, 3.5625 GHz lies in band 2 (3.462 GHz at vctrl 0.6 V), whose fine range is 20.7% of its centre. The gain is 1.25 to 1.43 GHz/V and the smallest overlap of bands 0 to 4 is 7.8%.

The fast corner misses the specification's fmin of 2.8 GHz (3.143 GHz in band 0). The frequency follows 1/(R C) of rppd and cap_cmim plus the bipolar speed, so the slow corner runs at 0.76 and the fast corner at 1.34 of typical, and eight bands of tail current do not span that. A variant with a 3-unit lowest band and 157 fF pads reached 2.66 GHz at fast but only 3.41 GHz at slow (band 7, vctrl 0.85 V), so the coarse range needs a step that does not scale with rppd and cap_cmim (a switched capacitor bank, for example). That is not built.

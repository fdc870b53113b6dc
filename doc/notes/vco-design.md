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

After the kick the frequency creeps for about 12 ns (in band 0 at the slow corner 0.05% is still left at 12 ns, and 0.01% at 18 ns). The frequency is therefore taken from rising zero crossings of the buffer's differential output between 12 and 19.5 ns, which holds at least 10 cycles (trap, maximum step 4 ps). A run whose two halves differ by more than 0.05% fails. Over the runs of the three corners this window reads within 0.012% of a 10 to 25 ns window.

| Runs | vctrl (V) | Temperature |
|---|---|---|
| every band | 0.35 and 0.85 | corner |
| bands whose range holds 3.5625 GHz (band 4 if none does) | 0.6 | corner |
| loop band | 0.6 | -40 and 125 C |

The loop band is the band that holds 3.5625 GHz with its 0.6 V frequency nearest to it. The gain of each band is the slope between its two ends. The slow corner already sits at 125 C and the fast corner at -40 C, so there the loop band's own 0.6 V run serves as one end of the drift. Swing, output common mode and supply currents are read in the fastest run.

A corner takes 19 runs at slow and fast and 20 at typical, with three at once, and about 600 s of CPU (760 s with three points in every band and a 10 to 25 ns window).

The operating point converges only by gmin stepping. The deck sets itl1=1000 and gminfactor=2 and gives node guesses for the bias cell, and then source stepping is still needed in about one run of seventy.

The 4 ps step gives 50 points a cycle up to 5 GHz. The top bands at the fast corner run up to 7.5 GHz with 33 points a cycle, which is enough for band plan and gain there but not for their exact frequency.

## Results


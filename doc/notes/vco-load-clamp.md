# Ring stopped with large PMOS loads

With PMOS loads of 96u/0.26u, or with the band current lowered under loads sized for the top band, the ring stopped oscillating after the start-up kick. The short-channel load saturates below the 0.3 V drop that the replica asks for, so it acts as a current source at full tail current. At the balanced point it is then in deep triode with a low resistance, and the stage gain falls below the two that a three-stage ring needs.

The loads are now an 830 ohm rppd resistor that carries band 0 almost alone, in parallel with a 36u/0.26u PMOS that takes the extra current of the upper bands. The swing reference was raised from 0.3 to 0.35 V for more gain. A long-channel load (L = 1u) was linear but added so much drain capacitance that the range fell below 2.4 GHz.

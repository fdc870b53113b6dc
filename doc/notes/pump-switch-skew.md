# Pump switch skew

With upb taken through sg13g2_buf_4 and up through sg13g2_inv_4, upb lagged up by about 55 ps, and dn and dnb had the same order. On the up side the main switch then turned on after the dummy switch turned off, while on the down side the main switch turned on before the dummy switch turned off. The two halves gained and lost charge in opposite directions, and the net charge at zero phase error was 4.3 fC, a lock offset of more than 40 ps.

The PFD now drives every dummy-side gate one inverter ahead of its main-side gate on both sides (up before upb, dnb before dn). The skew then adds the same charge to both halves and cancels. The net charge at zero phase error fell to -0.14 fC at the typical corner.

# Divider at the slow corner

At the slow corner (ss, 1.14 V, 125 C, res_wcs, cap_wcs) div_clk never toggles. Every latch of the chain settles near its balance point, at 4.2 GHz and also at 3.6 GHz, where cell 1 runs at 2.34 input periods instead of 2 and cells 2 to 4 stop. With no clock at all, every cell oscillates on its own at the typical corner (cell 1 at 1.84 GHz), and none does at the slow corner, so the latches have lost their regeneration.

Two causes were found at the operating point. The hold pairs carry about 60 uA each with a gm of 0.53 mS against 2.56 k loads, so gm R is about 1.4 before the output conductance of the 0.13 um devices is counted. The clock pairs of cell 1 work in triode (Vds 0.09 V against a saturation voltage of 0.21 V), because the latch outputs sit at about 0.83 V, only 0.09 V above the 0.75 V clock common mode, so a 300 mVppd clock steers little of the tail current.

| Change tried | Result at the slow corner, p = 0 |
|---|---|
| Loads 2.2 k to 1.5 k, higher latch levels | no cell toggles |
| Clock pairs 16 and 8 um | cell 1 toggles irregularly, cells 2 to 4 stop |
| Clock pairs 20 and 10 um | cell 1 runs free at 1.3 GHz |
| Clock pairs 20 and 10 um, hold pairs 4 or 5 um | latches hold and ignore the clock |
| vref lifted to a third or a quarter of the swing | latches hold and ignore the clock |
| Level-shift capacitors 8 or 6 um instead of 12 um | cell 1 divides by 2, cell 2 stops |
| Input and hold pairs twice as wide | every cell oscillates again, cell 1 at 1.24 GHz, far below 2.1 GHz |
| Cells 2 to 4 as above, cell 1 a separate copy with 1.5 times the widths and tail conductance and two thirds of the load resistance | p = 0 divides, p = 15 counts 30 because cell 1 never swallows; 3.9 mA at typical |

No change was kept. The divider instantiates one cell four times, and the needs differ: cell 1 must be fast and keep its clock pair saturated at a 0.75 V clock, while cells 2 to 4 run at 2.1 GHz and below and lack only gain. Wider devices restore the gain but slow cell 1, and raising the current of every cell by the 1.5 times that cell 1 needs would take the chain near 4.7 mA. A first cell of its own with more current and smaller loads, followed by slower cells with wider pairs, or tail currents taken from the bias cell rather than from resistors, is the way to close the slow corner within the current budget.

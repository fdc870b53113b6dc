* pfd
.subckt pfd vdd vss ref div up upb dn dnb

* state flip-flops
xff_up up_q up_qn ref vdd both_n vdd vss sg13g2_dfrbp_1 $ D tied high
xff_dn dn_q dn_qn div vdd both_n vdd vss sg13g2_dfrbp_1 $ D tied high
xboth both_n up_q dn_q vdd vss sg13g2_nand2_2 $ drives both resets and the delay

* reset delay
* The flip-flops clear 300 to 550 ps after both_n falls, too late for the pump, so the outputs
* are cut by a delayed copy of both_n instead. rhigh's negative temperature coefficient offsets
* the gates and narrows the spread of the overlap from the fast to the slow corner.
xr_late both_n late_n vss rhigh w=0.5u l=0.6u $ 2.3 kohm, sets the overlap with the capacitor below
xc_late late_n vss cap_cmim w=3.8u l=3.8u $ 22 fF
cw_late late_n vss 2f $ wire

* output gating
xcut_up up_x up_q late_n vdd vss sg13g2_nand2_2 $ drives the tap chain
xcut_dn dn_x dn_q late_n vdd vss sg13g2_nand2_2 $ same as the up side

* steering windows
* Both windows of a side come from taps of an inv_1 chain. Up: the dummy turns off one stage
* before the main turns on and back on one stage before the main turns off. Dn: the main window
* spans taps 2 to 4 and the dummy is off from tap 5 to tap 3, inside it. The same order on both
* sides left 0.25 to 0.8 fC of net charge moving with vctrl, because the PMOS and NMOS switches
* hand over at levels that move the opposite way on each edge.
xlag_up1 up_t1 up_x vdd vss sg13g2_inv_1 $ one stage of hand-over
xlag_up2 up_t2 up_t1 vdd vss sg13g2_inv_1
xlag_up3 up_t3 up_t2 vdd vss sg13g2_inv_1
xlag_up4 up_t4 up_t3 vdd vss sg13g2_inv_1 $ load only, as dn_t4 on dn_t3
xlag_dn1 dn_t1 dn_x vdd vss sg13g2_inv_1 $ same stage as the up side
xlag_dn2 dn_t2 dn_t1 vdd vss sg13g2_inv_1
xlag_dn3 dn_t3 dn_t2 vdd vss sg13g2_inv_1
xlag_dn4 dn_t4 dn_t3 vdd vss sg13g2_inv_1
xlag_dn5 dn_t5 dn_t4 vdd vss sg13g2_inv_1
xsel_upm up_m up_t3 vdd vdd vss sg13g2_nand2_2 $ same cell and delay as the other three
xsel_upd up_d up_t2 vdd vdd vss sg13g2_nand2_2
xsel_dnm dn_m dn_t2 dn_t4 vdd vss sg13g2_nand2_2 $ either tap in the pulse
xsel_dnd dn_d dn_t3 dn_t5 vdd vss sg13g2_nand2_2 $ both taps in the pulse

* switch drivers
xdrv_upb1 upb_p up_m vdd vss sg13g2_inv_2 $ the same two stages on all four gates
xdrv_upb upb upb_p vdd vss sg13g2_inv_4 $ main switch gate
xdrv_up1 up_p up_d vdd vss sg13g2_inv_2
xdrv_up up up_p vdd vss sg13g2_inv_4 $ dummy switch gate
xdrv_dn1 dn_p dn_m vdd vss sg13g2_inv_2
xdrv_dn dn dn_p vdd vss sg13g2_inv_4 $ main switch gate
xdrv_dnb1 dnb_p dn_d vdd vss sg13g2_inv_2
xdrv_dnb dnb dnb_p vdd vss sg13g2_inv_4 $ dummy switch gate

* wires to the pump
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f
.ends pfd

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
xcut_up up_x up_q late_n vdd vss sg13g2_nand2_2 $ drives three inverters
xcut_dn dn_x dn_q late_n vdd vss sg13g2_nand2_2 $ same as the up side

* switch drivers
* Each dummy-side gate switches one inverter ahead of its main-side gate, on the up and the
* down side alike, so the skew adds the same charge to both halves of the pump and cancels.
* The main dn gate needs one inversion more than the main upb gate. That stage is a balanced
* inverter of its own rather than a kit cell, so its rise and fall delays no longer widen the dn
* pulse, and its pmos width sets the net pump charge at zero phase error to zero.
xdrv_up up up_x vdd vss sg13g2_inv_4 $ dummy switch gate
xdrv_upb1 up_y up_x vdd vss sg13g2_inv_2 $ one stage of skew
xdrv_upb upb up_y vdd vss sg13g2_inv_4 $ main switch gate
xdrv_dn1 dn_y dn_x vdd vss sg13g2_inv_2 $ polarity for dnb
xdrv_dnb dnb dn_y vdd vss sg13g2_inv_4 $ dummy switch gate
xbal_p dn_z dn_y vdd vdd sg13_lv_pmos w=3.9u l=0.13u as=1.33p ad=1.33p ps=8.48u pd=8.48u $ sized on the net pump charge at zero phase error
xbal_n dn_z dn_y vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u $ as in a kit inv_1
cw_z dn_z vss 1f $ wire
xdrv_dn dn dn_z vdd vss sg13g2_inv_4 $ main switch gate

* wires to the pump
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f
.ends pfd

* loop_filter
.subckt loop_filter vdd vss vcp vctrl force0 force1 vlo vmid vhi

* zero
xr_1 vcp zero vss rppd w=2u l=38.15u $ 4.96 kohm
xc_1a zero vss cap_cmim w=108u l=108u $ C1 is 70 pF in four plates
xc_1b zero vss cap_cmim w=108u l=108u
xc_1c zero vss cap_cmim w=108u l=108u
xc_1d zero vss cap_cmim w=108u l=108u

* ripple
xc_2 vcp vss cap_cmim w=38.73u l=38.73u $ 2.25 pF

* third pole
xr_3 vcp vctrl vss rppd w=2u l=30.77u $ 4 kohm
xc_3 vctrl vss cap_cmim w=22.14u l=22.14u $ 0.735 pF, so C3 is 0.75 pF with the 15 fF ring pin and its route
cw_vcp vcp vss 10f $ wire to the pump

* force decoder
xi_f0 force0_n force0 vdd vss sg13g2_inv_1 $ static control, smallest cell
xi_f1 force1_n force1 vdd vss sg13g2_inv_1
xsel_lo sel_lo force0_n force1 vdd vss sg13g2_nor2_1 $ code 1
xsel_mid sel_mid force0 force1_n vdd vss sg13g2_nor2_1 $ code 2
xsel_hi sel_hi force0_n force1_n vdd vss sg13g2_nor2_1 $ code 3
xi_lo sel_lo_n sel_lo vdd vss sg13g2_inv_1
xi_mid sel_mid_n sel_mid vdd vss sg13g2_inv_1
xi_hi sel_hi_n sel_hi vdd vss sg13g2_inv_1

* force switches
* Off, every gate is at least 0.29 V beyond its channel, because the references sit between
* 0.35 and 0.85 V, so leakage stays in the picoamperes even at 125 C.
xn_lo vcp sel_lo vlo vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ carries the 0.35 V end
xp_lo vcp sel_lo_n vlo vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pair for mid rail
xn_mid vcp sel_mid vmid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same pair
xp_mid vcp sel_mid_n vmid vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_hi vcp sel_hi vhi vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same pair
xp_hi vcp sel_hi_n vhi vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ carries the 0.85 V end
.ends loop_filter

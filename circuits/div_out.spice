* div_out
.subckt div_out vdd vss qp qn mp mn div_clk

* comparator on the last cell's clock out, 0.75 V common mode
xr_qtail qtail vss vss rppd w=1u l=9u $ about 60 uA from the 0.75 V common mode
xm_q1 qmirror qn qtail vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ steers fully on 0.25 V per side
xm_q2 qb qp qtail vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as above
xm_q3 qmirror qmirror vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror, pulls qb to vdd while qp is low
xm_q4 qb qmirror vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as above

* comparator on the last cell's modulus out, 0.95 V common mode
xr_mtail mtail vss vss rppd w=1u l=24u $ about 60 uA from the 0.95 V common mode
xm_m1 mmirror mn mtail vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as the clock comparator
xm_m2 mb mp mtail vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as above
xm_m3 mmirror mmirror vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as above
xm_m4 mb mmirror vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as above

* q or mo, high from the rising q edge for one and a half clock-out periods
xi_or wide qb mb vdd vss sg13g2_nand2_1 $ light load on both comparators
xi_buf1 sharp wide vdd vss sg13g2_inv_1 $ taper
xi_buf2 div_clk sharp vdd vss sg13g2_inv_2 $ drives the dtc, the logic clock tree and the wire
cw_clk div_clk vss 10f $ wire to the dtc and the logic
.ends div_out

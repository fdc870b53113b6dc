* pll_top: the whole synthesizer below the logic
.subckt pll_top vdd vdd_osc vss ref_in clk_out vctrl early ref_clk div_clk
+ l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_c7 l_c8 l_c9 l_bypass l_icp0 l_icp1 l_icp2 l_icp3 l_force0 l_force1 l_en
+ l_b0 l_b1 l_b2 l_p0 l_p1 l_p2 l_p3

xphase vdd vdd_osc vss ref_in div_clk vctrl early ref_clk ib_vco ib_buf
+ l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_c7 l_c8 l_c9 l_bypass l_icp0 l_icp1 l_icp2 l_icp3 l_force0 l_force1 l_en
+ phase_path

* control drivers from the logic
xb_b0 b0 l_b0 vdd vss sg13g2_buf_2
xb_b1 b1 l_b1 vdd vss sg13g2_buf_2
xb_b2 b2 l_b2 vdd vss sg13g2_buf_2
xb_p0 p0 l_p0 vdd vss sg13g2_buf_2
xb_p1 p1 l_p1 vdd vss sg13g2_buf_2
xb_p2 p2 l_p2 vdd vss sg13g2_buf_2
xb_p3 p3 l_p3 vdd vss sg13g2_buf_2

* oscillator, divider and output
xvco vdd_osc vss vctrl ib_vco b0 b1 b2 ring_p ring_n ring_vco
xvbuf vdd_osc vss ib_buf ring_p ring_n cml_p cml_n vco_buf
xdiv vdd vss cml_p cml_n p0 p1 p2 p3 div_clk divider
xout vdd vss cml_p cml_n clk_out out_buf
.ends pll_top

* pll_top: the whole synthesizer below the logic
.subckt pll_top vdd vdd_osc vss ref_in clk_out vctrl early ref_clk div_clk win_lo win_hi
+ l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_c7 l_c8 l_c9 l_bypass
+ l_icp0 l_icp1 l_icp2 l_icp3 l_icp4 l_icp5 l_icp6 l_force0 l_force1 l_en
+ l_trim0 l_trim1 l_trim2 l_trim3 l_trim4
+ l_b0 l_b1 l_b2 l_bank0 l_bank1 l_bank2 l_t0 l_t1 l_t2 l_t3 l_p0 l_p1 l_p2 l_p3

xphase vdd vdd_osc vss ref_in div_clk vctrl early ref_clk ib_vco ib_buf
+ l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_c7 l_c8 l_c9 l_bypass
+ l_icp0 l_icp1 l_icp2 l_icp3 l_icp4 l_icp5 l_icp6 l_force0 l_force1 l_en
+ l_trim0 l_trim1 l_trim2 l_trim3 l_trim4 win_lo win_hi
+ phase_path

* control drivers from the logic
xb_b0 b0 l_b0 vdd vss sg13g2_buf_2
xb_b1 b1 l_b1 vdd vss sg13g2_buf_2
xb_b2 b2 l_b2 vdd vss sg13g2_buf_2
xb_bank0 bank0 l_bank0 vdd vss sg13g2_buf_2
xb_bank1 bank1 l_bank1 vdd vss sg13g2_buf_2
xb_bank2 bank2 l_bank2 vdd vss sg13g2_buf_2
xb_t0 t0 l_t0 vdd vss sg13g2_buf_2
xb_t1 t1 l_t1 vdd vss sg13g2_buf_2
xb_t2 t2 l_t2 vdd vss sg13g2_buf_2
xb_t3 t3 l_t3 vdd vss sg13g2_buf_2
xb_p0 p0_next l_p0 vdd vss sg13g2_buf_2
xb_p1 p1_next l_p1 vdd vss sg13g2_buf_2
xb_p2 p2_next l_p2 vdd vss sg13g2_buf_2
xb_p3 p3_next l_p3 vdd vss sg13g2_buf_2

* p launch beside the chain
* The logic hands over the next p, and these flip-flops launch it on the falling edge of
* div_clk, so each cell sees its new bit well after its last read of the cycle before, as in
* the divider bench: about 0.25 ns after the edge at fast, against 0.05 ns through a buffer alone.
xclk_fall div_clk_n div_clk vdd vss sg13g2_inv_1 $ clock of the launch flip-flops
xlaunch0 p0_q p0_qn div_clk_n p0_next vdd vdd vss sg13g2_dfrbp_1 $ no reset, loaded on the first falling edge
xlaunch1 p1_q p1_qn div_clk_n p1_next vdd vdd vss sg13g2_dfrbp_1
xlaunch2 p2_q p2_qn div_clk_n p2_next vdd vdd vss sg13g2_dfrbp_1
xlaunch3 p3_q p3_qn div_clk_n p3_next vdd vdd vss sg13g2_dfrbp_1
xdrive0 p0 p0_q vdd vss sg13g2_buf_2 $ drives the cell's hold network and the wire
xdrive1 p1 p1_q vdd vss sg13g2_buf_2
xdrive2 p2 p2_q vdd vss sg13g2_buf_2
xdrive3 p3 p3_q vdd vss sg13g2_buf_2

* oscillator, divider and output
xvco vdd_osc vss vctrl ib_vco b0 b1 b2 bank0 bank1 bank2 t0 t1 t2 t3 ring_p ring_n ring_vco
xvbuf vdd_osc vss ib_buf ring_p ring_n cml_p cml_n vco_buf
xdiv vdd vss cml_p cml_n p0 p1 p2 p3 div_clk divider
xout vdd vss cml_p cml_n clk_out out_buf

* estimated wire loads
cw_div_clk_n div_clk_n vss 5f
cw_p0 p0 vss 5f
cw_p1 p1 vss 5f
cw_p2 p2 vss 5f
cw_p3 p3 vss 5f
.ends pll_top

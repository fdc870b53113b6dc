* phase_path: reference buffer, DTC, PFD, pump, filter, sampler and bias
.subckt phase_path vdd vdd_osc vss ref_in div_clk vctrl early ref_clk ib_vco ib_buf
+ l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_c7 l_c8 l_c9 l_bypass
+ l_icp0 l_icp1 l_icp2 l_icp3 l_icp4 l_icp5 l_icp6 l_force0 l_force1 l_en
+ l_trim0 l_trim1 l_trim2 l_trim3 l_trim4 win_lo win_hi

* control drivers from the logic
xb_c0 c0 l_c0 vdd vss sg13g2_buf_2
xb_c1 c1 l_c1 vdd vss sg13g2_buf_2
xb_c2 c2 l_c2 vdd vss sg13g2_buf_2
xb_c3 c3 l_c3 vdd vss sg13g2_buf_2
xb_c4 c4 l_c4 vdd vss sg13g2_buf_2
xb_c5 c5 l_c5 vdd vss sg13g2_buf_2
xb_c6 c6 l_c6 vdd vss sg13g2_buf_2
xb_c7 c7 l_c7 vdd vss sg13g2_buf_2
xb_c8 c8 l_c8 vdd vss sg13g2_buf_2
xb_c9 c9 l_c9 vdd vss sg13g2_buf_2
xb_bypass bypass l_bypass vdd vss sg13g2_buf_2
xb_icp0 icp0 l_icp0 vdd vss sg13g2_buf_2
xb_icp1 icp1 l_icp1 vdd vss sg13g2_buf_2
xb_icp2 icp2 l_icp2 vdd vss sg13g2_buf_2
xb_icp3 icp3 l_icp3 vdd vss sg13g2_buf_2
xb_icp4 icp4 l_icp4 vdd vss sg13g2_buf_2
xb_icp5 icp5 l_icp5 vdd vss sg13g2_buf_2
xb_icp6 icp6 l_icp6 vdd vss sg13g2_buf_2
xb_force0 force0 l_force0 vdd vss sg13g2_buf_2
xb_force1 force1 l_force1 vdd vss sg13g2_buf_2
xb_en en l_en vdd vss sg13g2_buf_2
xb_trim0 trim0 l_trim0 vdd vss sg13g2_buf_2
xb_trim1 trim1 l_trim1 vdd vss sg13g2_buf_2
xb_trim2 trim2 l_trim2 vdd vss sg13g2_buf_2
xb_trim3 trim3 l_trim3 vdd vss sg13g2_buf_2
xb_trim4 trim4 l_trim4 vdd vss sg13g2_buf_2

* blocks
xref vdd vss ref_in ref_pfd ref_bbs ref_clk ref_buf
xdtc vdd vss div_clk div_dtc c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 bypass dtc
xpfd vdd vss ref_pfd div_dtc up upb dn dnb pfd
xcp vdd vss up upb dn dnb vcp_pump ib_cp icp0 icp1 icp2 icp3 icp4 icp5 icp6 cpump
vprobe vcp_pump vcp 0
xlf vdd vss vcp vctrl force0 force1 vlo vmid vhi loop_filter
xbbs vdd vss div_dtc ref_bbs early trim0 trim1 trim2 trim3 trim4 bb_sampler
xbias vdd_osc vss en ib_vco ib_buf ib_cp vlo vmid vhi bias
xwin vdd vss vctrl vlo vhi win_lo win_hi vctrl_win

* estimated wire loads
cw_div_dtc div_dtc vss 10f
cw_vcp vcp vss 5f
.ends phase_path

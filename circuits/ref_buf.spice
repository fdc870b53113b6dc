* ref_buf
.subckt ref_buf vdd vss ref_in ref_pfd ref_bbs ref_clk
* input stage
xi1 ref_n ref_in vdd vss sg13g2_inv_2
* pfd and sampler paths matched, so their skew is common
xi2 ref_pfd ref_n vdd vss sg13g2_inv_4
xi3 ref_bbs ref_n vdd vss sg13g2_inv_4
* logic clock, off the timing paths
xi4 ref_clk ref_n vdd vss sg13g2_inv_2
* estimated wire loads
cw1 ref_n vss 5f
cw2 ref_pfd vss 10f
cw3 ref_bbs vss 10f
.ends ref_buf

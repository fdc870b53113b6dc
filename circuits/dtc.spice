* dtc
.subckt dtc vdd vss in out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 bypass
xi1 out in vdd vss sg13g2_buf_2
.ends dtc

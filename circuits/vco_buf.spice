.subckt vco_buf vdd_osc vss
.ends

.subckt ring_vco vdd_osc vss
.ends

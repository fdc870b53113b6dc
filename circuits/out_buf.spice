* out_buf
.subckt out_buf vdd vss inp inn out

* tail reference
xr1 vdd nbias vss rppd w=1u l=42u $ about 11 kohm, 65 uA into the diode at typical
xm1 nbias nbias vss vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ diode, twice the minimum length for a steady mirror ratio
xm2 tail nbias vss vss sg13_lv_nmos w=20u l=0.26u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ five times the diode (360 uA)

* input coupling onto a fixed gate bias
* vco_buf's common mode falls to about 0.61 V at slow process and -40 C, which left the input
* tail in triode, so the inputs are ac coupled onto a divider of vdd.
xr_b1 vdd gbias vss rppd w=0.5u l=12u $ about 6.6 kohm, upper arm
xr_b2 gbias vss vss rppd w=0.5u l=24u $ about 13 kohm, gbias near 0.76 V at 1.14 V
xc_b gbias vss cap_cmim w=6u l=6u $ holds gbias against the gate current of both sides
xc_ip inp gp cap_cmim w=8u l=8u $ 96 fF, about eight times the preamplifier's gate
xc_in inn gn cap_cmim w=8u l=8u $ as xc_ip
xr_gp gp gbias vss rppd w=0.5u l=38u $ about 20 kohm, 2 ns with xc_ip, far below 2.8 GHz
xr_gn gn gbias vss rppd w=0.5u l=38u $ as xr_gp

* preamplifier
* vco_buf gives only about 0.2 Vppd into the first divider cell's clock pairs at the slow corner,
* too little for the mirror stage alone, so a resistor-loaded pair comes first.
xm7 pre_tail nbias vss vss sg13_lv_nmos w=16u l=0.26u as=5.44p ad=5.44p ps=32.7u pd=32.7u $ four times the diode (about 260 uA)
xm8 pre_n gp pre_tail vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ gain near 2 at 3.6 GHz
xm9 pre_p gn pre_tail vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ equal to xm8
xr_pn vdd pre_n vss rppd w=0.5u l=4u $ 2.2 k, outputs near 0.85 V keep the next tail saturated
xr_pp vdd pre_p vss rppd w=0.5u l=4u $ as xr_pn

* input pair, mirror load
xm3 mirror pre_n tail vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ driven by the preamplifier
xm4 amp pre_p tail vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ equal to xm3
xm5 mirror mirror vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide for low vsg, keeps the pair out of triode
xm6 amp mirror vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ equal to xm5

* ac coupling into a self-biased inverter
* The feedback resistor holds the inverter at its own trip point, which removes the offset of
* the pair and its dependence on the input common mode, so the duty stays near 50%.
xc1 amp coupled cap_cmim w=8u l=8u $ 96 fF, ten times the inverter gate so little swing is lost
xi1 square coupled vdd vss sg13g2_inv_4 $ first gain stage, inv_2 had too little gain at 3.6 GHz at the slow corner
xr2 square coupled vss rppd w=0.5u l=38u $ about 20 kohm, 2 ns with xc1, far below 2.8 GHz

* taper
xi2 n1 square vdd vss sg13g2_inv_4 $ fanout of one, restores full swing at the slow corner
xi3 n2 n1 vdd vss sg13g2_inv_4 $ fanout of two
xi4 n3 n2 vdd vss sg13g2_inv_8 $ fanout of two
xi5 out n3 vdd vss sg13g2_inv_16 $ drives 100 fF with 30 to 35 ps edges (20 to 80%) at typical

* estimated wire loads
cw1 amp vss 1f
cw2 square vss 1f
cw3 n3 vss 2f
cw4 out vss 5f
cw5 gp vss 2f
cw6 gn vss 2f
cw7 pre_p vss 2f
cw8 pre_n vss 2f
.ends out_buf

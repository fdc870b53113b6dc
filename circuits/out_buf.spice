* out_buf
.subckt out_buf vdd vss inp inn out

* tail reference
xr1 vdd nbias vss rppd w=1u l=42u
xm1 nbias nbias vss vss sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 tail nbias vss vss sg13_lv_nmos w=10u l=0.26u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* input pair, mirror load
xm3 mirror inn tail vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 amp inp tail vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5 mirror mirror vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm6 amp mirror vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ac coupling into a self-biased inverter
xc1 amp coupled cap_cmim w=8u l=8u
xi1 square coupled vdd vss sg13g2_inv_2
xr2 square coupled vss rppd w=0.5u l=38u

* taper
xi2 n1 square vdd vss sg13g2_inv_2
xi3 n2 n1 vdd vss sg13g2_inv_4
xi4 out n2 vdd vss sg13g2_inv_16
.ends out_buf

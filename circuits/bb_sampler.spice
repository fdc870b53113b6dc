* bb_sampler
.subckt bb_sampler vdd vss clk d early

* input sharpeners
xi1 clkb clk vdd vss sg13g2_inv_2
xi2 ck clkb vdd vss sg13g2_inv_4
xi3 db d vdd vss sg13g2_inv_2
xi4 dd db vdd vss sg13g2_inv_4

* reference at vdd/2
xr1 vdd vref vss rppd w=0.5u l=30u
xr2 vref vss vss rppd w=0.5u l=30u
xc1 vref vss cap_cmim w=10u l=10u

* strongarm
xm1 tail ck vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 xd dd tail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm3 xr vref tail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 outd outr xd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5 outr outd xr vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6 outd outr vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7 outr outd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8 outd ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm9 outr ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm10 xd ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm11 xr ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sr latch
xi5 q outd qb vdd vss sg13g2_nand2_1
xi6 qb outr q vdd vss sg13g2_nand2_1
xi7 early q vdd vss sg13g2_buf_2
xi8 qdummy qb vdd vss sg13g2_inv_1
.ends bb_sampler

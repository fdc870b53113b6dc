* vco_buf
* self-heating is off in the bipolars, as in ring_vco
.subckt vco_buf vdd_osc vss ibias inp inn outp outn

* reference
xn_ref ibias ibias vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ 25 uA a finger

* cml stage
xq_a coln inp tail vss npn13G2 Nx=1 selft=0 $ one emitter, small load on the ring
xq_b colp inn tail vss npn13G2 Nx=1 selft=0 $ as its pair
xr_a vdd_osc coln vss rppd w=2u l=3.6u $ 500 ohm, about 0.5 V pp differential
xr_b vdd_osc colp vss rppd w=2u l=3.6u $ as its pair
c_a coln vss 5f $ wire
c_b colp vss 5f $ wire
xn_tail tail ibias vss vss sg13_lv_nmos w=88u l=0.5u ng=22 as=17.9p ad=16.7p ps=105u pd=96.4u $ 0.55 mA

* source followers
* an emitter follower would put the output near 0.45 V, so nmos followers set the 0.75 V common mode
xn_fp vdd_osc colp outp vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u $ drops about 0.6 V
xn_fn vdd_osc coln outn vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u $ as its pair
xn_sp outp ibias vss vss sg13_lv_nmos w=28u l=0.5u ng=7 as=5.92p ad=5.92p ps=35u pd=35u $ 175 uA
xn_sn outn ibias vss vss sg13_lv_nmos w=28u l=0.5u ng=7 as=5.92p ad=5.92p ps=35u pd=35u $ 175 uA
.ends vco_buf

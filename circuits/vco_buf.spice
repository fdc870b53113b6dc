* vco_buf
.subckt vco_buf vdd_osc vss ibias inp inn outp outn

* reference
xn_ref ibias ibias vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=3.04p ad=3.04p ps=18.8u pd=18.8u $ 25 uA a finger

* cml stage
xq_a coln inp tail vss npn13G2 Nx=1 $ 0.55 mA peaks near its fastest density
xq_b colp inn tail vss npn13G2 Nx=1
xr_a vdd_osc coln vss rppd w=2u l=3.6u $ 500 ohm, 0.55 V pp differential
xr_b vdd_osc colp vss rppd w=2u l=3.6u
c_a coln vss 5f $ wire
c_b colp vss 5f $ wire
xn_tail tail ibias vss vss sg13_lv_nmos w=88u l=0.5u ng=22 as=17.3p ad=16.7p ps=108u pd=104u $ 0.55 mA

* source followers
xn_fp vdd_osc colp outp vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=14.1u pd=9.52u $ drops the common mode by about 0.6 V
xn_fn vdd_osc coln outn vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=14.1u pd=9.52u
xn_sp outp ibias vss vss sg13_lv_nmos w=28u l=0.5u ng=7 as=6.08p ad=5.32p ps=37.5u pd=32.6u $ 175 uA
xn_sn outn ibias vss vss sg13_lv_nmos w=28u l=0.5u ng=7 as=6.08p ad=5.32p ps=37.5u pd=32.6u $ 175 uA
.ends vco_buf

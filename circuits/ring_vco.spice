* ring_vco
.subckt ring_vco vdd_osc vss vctrl ibias b0 b1 b2 outp outn

* reference
xn_ref ibias ibias vss vss sg13_lv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ ten units of 10 uA

* band current
xn_base pband ibias vss vss sg13_lv_nmos w=26u l=1u ng=13 as=5.24p ad=5.24p ps=33.2u pd=33.2u $ 13 units, the lowest band
xn_sw0 pband b0 band0 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch, full 1.2 V gate drive
xn_band0 band0 ibias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 units
xn_sw1 pband b1 band1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ switch, full 1.2 V gate drive
xn_band1 band1 ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 2 units
xn_sw2 pband b2 band2 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ switch, full 1.2 V gate drive
xn_band2 band2 ibias vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ 4 units
xp_band pband pband vdd_osc vdd_osc sg13_lv_pmos w=40u l=0.5u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ sums the band current
xp_bandc ntail pband vdd_osc vdd_osc sg13_lv_pmos w=40u l=0.5u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ copy into the tail reference

* fine current
xn_const pconst ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 20 uA
xp_const pconst pconst vdd_osc vdd_osc sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xp_finec fine pconst vdd_osc vdd_osc sg13_lv_pmos w=6u l=1u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ constant part of the fine tail
xp_finep fine pband vdd_osc vdd_osc sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ part that scales with the band
xp_fdump vss vctrl fine fine sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long, for a wide steering range
xp_fring ntail vref fine fine sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ own well, to keep the tail out of triode
xp_vref vref pconst vdd_osc vdd_osc sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ 20 uA
xr_vref vref vss vss rppd w=1u l=117u $ 30 kohm, centre of the vctrl range

* swing reference and load control
xn_swing vswing ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 20 uA
xr_swing vdd_osc vswing vss rppd w=1u l=58u $ 15 kohm, 0.3 V swing
xn_ota ota ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 20 uA
xn_otap otam replica ota vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn_otan vbp vswing ota vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp_otam otam otam vdd_osc vdd_osc sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp_otao vbp otam vdd_osc vdd_osc sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc_vbp vbp vdd_osc cap_cmim w=18u l=18u $ dominant pole of the swing loop

* replica half stage
xq_rep replica vdd_osc rtail vss npn13G2 Nx=1
xr_rep vdd_osc replica vss rppd w=2u l=25u $ five load resistors
xp_rep replica vbp vdd_osc vdd_osc sg13_lv_pmos w=4.8u l=0.26u as=1.63p ad=1.63p ps=10.3u pd=10.3u $ a fifth of one load
xn_rtail rtail ntail vss vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u $ a fifth of one tail
xn_tref ntail ntail vss vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u $ tail reference

* stage 1
xq_1a s1n outp tail1 vss npn13G2 Nx=1
xq_1b s1p outn tail1 vss npn13G2 Nx=1
xr_1p vdd_osc s1p vss rppd w=2u l=4.6u
xp_1p s1p vbp vdd_osc vdd_osc sg13_lv_pmos w=24u l=0.26u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
xc_1p s1p vss cap_cmim w=8u l=8u
c_1p s1p vss 8f
xr_1n vdd_osc s1n vss rppd w=2u l=4.6u
xp_1n s1n vbp vdd_osc vdd_osc sg13_lv_pmos w=24u l=0.26u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
xc_1n s1n vss cap_cmim w=8u l=8u
c_1n s1n vss 8f
xn_tail1 tail1 ntail vss vss sg13_lv_nmos w=80u l=0.5u ng=10 as=17.6p ad=15.2p ps=100u pd=83.8u

* stage 2
xq_2a s2n s1p tail2 vss npn13G2 Nx=1
xq_2b s2p s1n tail2 vss npn13G2 Nx=1
xr_2p vdd_osc s2p vss rppd w=2u l=4.6u
xp_2p s2p vbp vdd_osc vdd_osc sg13_lv_pmos w=24u l=0.26u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
xc_2p s2p vss cap_cmim w=8u l=8u
c_2p s2p vss 8f
xr_2n vdd_osc s2n vss rppd w=2u l=4.6u
xp_2n s2n vbp vdd_osc vdd_osc sg13_lv_pmos w=24u l=0.26u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
xc_2n s2n vss cap_cmim w=8u l=8u
c_2n s2n vss 8f
xn_tail2 tail2 ntail vss vss sg13_lv_nmos w=80u l=0.5u ng=10 as=17.6p ad=15.2p ps=100u pd=83.8u

* stage 3
xq_3a outn s2p tail3 vss npn13G2 Nx=1
xq_3b outp s2n tail3 vss npn13G2 Nx=1
xr_3p vdd_osc outp vss rppd w=2u l=4.6u
xp_3p outp vbp vdd_osc vdd_osc sg13_lv_pmos w=24u l=0.26u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
xc_3p outp vss cap_cmim w=8u l=8u
c_3p outp vss 8f
xr_3n vdd_osc outn vss rppd w=2u l=4.6u
xp_3n outn vbp vdd_osc vdd_osc sg13_lv_pmos w=24u l=0.26u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
xc_3n outn vss cap_cmim w=8u l=8u
c_3n outn vss 8f
xn_tail3 tail3 ntail vss vss sg13_lv_nmos w=80u l=0.5u ng=10 as=17.6p ad=15.2p ps=100u pd=83.8u

.ends ring_vco

* ring_vco
* self-heating is off in the bipolars, because its thermal node returns NaN in the operating point
.subckt ring_vco vdd_osc vss vctrl ibias b0 b1 b2 outp outn

* reference
xn_ref ibias ibias vss vss sg13_lv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ 100 uA from bias, ten 10 uA units

* band current
xn_base pband ibias vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ four units, band 0
xn_sw0 pband b0 band0 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nmos switch, so a 1.2 V band bit turns it fully on under vdd_osc
xn_band0 band0 ibias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit
xn_sw1 pband b1 band1 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ nmos switch, so a 1.2 V band bit turns it fully on under vdd_osc
xn_band1 band1 ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ two units
xn_sw2 pband b2 band2 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ nmos switch, so a 1.2 V band bit turns it fully on under vdd_osc
xn_band2 band2 ibias vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ four units
xp_band pband pband vdd_osc vdd_osc sg13_lv_pmos w=40u l=0.5u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ band current, 40 to 110 uA
xp_bandc ntail pband vdd_osc vdd_osc sg13_lv_pmos w=40u l=0.5u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ 1:1 into the tail reference

* fine current
xn_const pconst ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 20 uA
xp_const pconst pconst vdd_osc vdd_osc sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ 5 uA a finger
xp_finec fine pconst vdd_osc vdd_osc sg13_lv_pmos w=12u l=1u ng=6 as=2.88p ad=2.28p ps=18.9u pd=14.3u $ 30 uA, most of the fine tail
xp_finep fine pband vdd_osc vdd_osc sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a twentieth of the band current
xp_fdump vss vctrl fine fine sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ narrow and long, so the pair steers over the whole vctrl range
xp_fring ntail vref fine fine sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ own well, which lowers the source and keeps the tail in saturation at vctrl 0.85 V
xp_vref vref pconst vdd_osc vdd_osc sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ 20 uA
xr_vref vref vss vss rppd w=1u l=100u $ 30 kohm, 0.6 V

* swing reference and load control
* the replica's drop at full tail current is held at the reference, so the load resistance
* falls as the tail current rises and the swing stays near 0.35 V in every band
xn_swing vswing ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 20 uA
xr_swing vdd_osc vswing vss rppd w=1u l=55u $ 17 kohm, 0.35 V below vdd_osc
xn_shr vdd_osc replica rshift vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ follower, so the amplifier output reaches down to 0.4 V
xn_shs vdd_osc vswing sshift vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched follower
xn_shrb rshift ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 20 uA
xn_shsb sshift ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 20 uA
xn_ota ota ibias vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ 40 uA
xn_otap otam rshift ota vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ input pair
xn_otan vbp sshift ota vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ input pair
xp_otam otam otam vdd_osc vdd_osc sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ wide mirror, low drop
xp_otao vbp otam vdd_osc vdd_osc sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ mirror output
xc_vbp vbp vdd_osc cap_cmim w=10u l=10u $ dominant pole of the swing loop

* replica half stage
xq_rep replica vdd_osc rtail vss npn13G2 Nx=2 selft=0 $ fully on, as in a stage
xr_rep vdd_osc replica vss rppd w=2u l=42u $ seven loads in series
xp_rep replica vbp vdd_osc vdd_osc sg13_lv_pmos w=5.2u l=0.26u as=1.77p ad=1.77p ps=11.1u pd=11.1u $ a seventh of one load
xn_rtail rtail ntail vss vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u $ a seventh of one tail
xn_tref ntail ntail vss vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u $ tail reference, 45 to 135 uA

* stage 1
xq_1a s1n outn tail1 vss npn13G2 Nx=2 selft=0 $ two emitters, below the peak-ft density at 1 mA
xq_1b s1p outp tail1 vss npn13G2 Nx=2 selft=0 $ as its pair
xr_1p vdd_osc s1p vss rppd w=2u l=6u $ 830 ohm, carries the load alone in band 0
xp_1p s1p vbp vdd_osc vdd_osc sg13_lv_pmos w=36u l=0.26u ng=6 as=8.64p ad=6.84p ps=50.9u pd=38.3u $ triode, sized for the top band at vbp 0.45 V
xc_1p s1p vss cap_cmim w=10u l=10u $ 150 fF sets the band plan
c_1p s1p vss 8f $ wire
xr_1n vdd_osc s1n vss rppd w=2u l=6u $ as its pair
xp_1n s1n vbp vdd_osc vdd_osc sg13_lv_pmos w=36u l=0.26u ng=6 as=8.64p ad=6.84p ps=50.9u pd=38.3u $ as its pair
xc_1n s1n vss cap_cmim w=10u l=10u $ as its pair
c_1n s1n vss 8f $ wire
xn_tail1 tail1 ntail vss vss sg13_lv_nmos w=112u l=0.5u ng=14 as=23.7p ad=21.3p ps=134u pd=117u $ seven times the tail reference, 0.3 to 0.95 mA

* stage 2
xq_2a s2n s1p tail2 vss npn13G2 Nx=2 selft=0 $ as stage 1
xq_2b s2p s1n tail2 vss npn13G2 Nx=2 selft=0 $ as stage 1
xr_2p vdd_osc s2p vss rppd w=2u l=6u $ as stage 1
xp_2p s2p vbp vdd_osc vdd_osc sg13_lv_pmos w=36u l=0.26u ng=6 as=8.64p ad=6.84p ps=50.9u pd=38.3u $ as stage 1
xc_2p s2p vss cap_cmim w=10u l=10u $ as stage 1
c_2p s2p vss 8f $ wire
xr_2n vdd_osc s2n vss rppd w=2u l=6u $ as stage 1
xp_2n s2n vbp vdd_osc vdd_osc sg13_lv_pmos w=36u l=0.26u ng=6 as=8.64p ad=6.84p ps=50.9u pd=38.3u $ as stage 1
xc_2n s2n vss cap_cmim w=10u l=10u $ as stage 1
c_2n s2n vss 8f $ wire
xn_tail2 tail2 ntail vss vss sg13_lv_nmos w=112u l=0.5u ng=14 as=23.7p ad=21.3p ps=134u pd=117u $ as stage 1

* stage 3
xq_3a outn s2p tail3 vss npn13G2 Nx=2 selft=0 $ as stage 1
xq_3b outp s2n tail3 vss npn13G2 Nx=2 selft=0 $ as stage 1
xr_3p vdd_osc outp vss rppd w=2u l=6u $ as stage 1
xp_3p outp vbp vdd_osc vdd_osc sg13_lv_pmos w=36u l=0.26u ng=6 as=8.64p ad=6.84p ps=50.9u pd=38.3u $ as stage 1
xc_3p outp vss cap_cmim w=10u l=10u $ as stage 1
c_3p outp vss 8f $ wire
xr_3n vdd_osc outn vss rppd w=2u l=6u $ as stage 1
xp_3n outn vbp vdd_osc vdd_osc sg13_lv_pmos w=36u l=0.26u ng=6 as=8.64p ad=6.84p ps=50.9u pd=38.3u $ as stage 1
xc_3n outn vss cap_cmim w=10u l=10u $ as stage 1
c_3n outn vss 8f $ wire
xn_tail3 tail3 ntail vss vss sg13_lv_nmos w=112u l=0.5u ng=14 as=23.7p ad=21.3p ps=134u pd=117u $ as stage 1

.ends ring_vco

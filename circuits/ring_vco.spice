* ring_vco
* self-heating is off in the bipolars, because its thermal node returns NaN in the operating point
.subckt ring_vco vdd_osc vss vctrl ibias b0 b1 b2 bank0 bank1 bank2 t0 t1 t2 t3 outp outn

* reference
xn_ref ibias ibias vss vss sg13_lv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ 100 uA from bias, ten 10 uA units

* coarse current
xn_base pcoarse ibias vss vss sg13_lv_nmos w=9.5u l=1u ng=5 as=2.58p ad=2.02p ps=17.2u pd=12.7u $ 47.5 uA, bank 0 band 0
xn_ksw0 pcoarse bank0 kank0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nmos switch, so a 1.2 V bit turns it fully on
xn_kank0 kank0 ibias vss vss sg13_lv_nmos w=0.7u l=1u as=0.24p ad=0.24p ps=2.08u pd=2.08u $ 3.5 uA, bank bit 0
xn_ksw1 pcoarse bank1 kank1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nmos switch
xn_kank1 kank1 ibias vss vss sg13_lv_nmos w=1.4u l=1u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ 7 uA, bank bit 1
xn_ksw2 pcoarse bank2 kank2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nmos switch
xn_kank2 kank2 ibias vss vss sg13_lv_nmos w=2.8u l=1u as=0.95p ad=0.95p ps=6.28u pd=6.28u $ 14 uA, bank bit 2
xn_bsw0 pcoarse b0 band0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nmos switch
xn_band0 band0 nband vss vss sg13_lv_nmos w=0.27u l=2u as=0.092p ad=0.092p ps=1.22u pd=1.22u $ an eighth of the band reference, band bit 0
xn_bsw1 pcoarse b1 band1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nmos switch
xn_band1 band1 nband vss vss sg13_lv_nmos w=0.54u l=2u as=0.18p ad=0.18p ps=1.76u pd=1.76u $ band bit 1
xn_bsw2 pcoarse b2 band2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nmos switch
xn_band2 band2 nband vss vss sg13_lv_nmos w=1.08u l=2u as=0.37p ad=0.37p ps=2.84u pd=2.84u $ band bit 2
xp_coarse pcoarse pcoarse vdd_osc vdd_osc sg13_lv_pmos w=40u l=0.5u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ coarse current, 47.5 to 79 uA
xp_coarsec ntail pcoarse vdd_osc vdd_osc sg13_lv_pmos w=37.02u l=0.5u ng=10 as=8.1p ad=7.0p ps=52u pd=44u $ 0.93 of the coarse current, which the trim at code 8 brings back to 1:1

* trim
* the units mirror the tail reference's own current, so that each code adds a share of the current
* that it finds and the step stays near the same percentage from code 0 to 15. Units from the
* coarse current stepped by 1.1% at code 0 and 0.9% at code 15 (typ). The positive loop gain
* stays below 0.16 at code 15. Each unit is steered by its bit into the tail reference or to vss,
* which keeps it in saturation and a step free of a start-up transient
xp_t0 tu0 tsense vdd_osc vdd_osc sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one finger of xp_tsense
xn_t0 tu0 t0 ntail vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ into the tail reference while t0 is high
xp_t0d tu0 t0 vss vdd_osc sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to vss while t0 is low
xp_t1 tu1 tsense vdd_osc vdd_osc sg13_lv_pmos w=1u l=0.5u ng=2 as=0.27p ad=0.19p ps=2.77u pd=1.38u $ two units
xn_t1 tu1 t1 ntail vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as bit 0
xp_t1d tu1 t1 vss vdd_osc sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as bit 0
xp_t2 tu2 tsense vdd_osc vdd_osc sg13_lv_pmos w=2u l=0.5u ng=4 as=0.44p ad=0.34p ps=4.46u pd=2.76u $ four units
xn_t2 tu2 t2 ntail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as bit 0, wider for the current
xp_t2d tu2 t2 vss vdd_osc sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as bit 0
xp_t3 tu3 tsense vdd_osc vdd_osc sg13_lv_pmos w=4u l=0.5u ng=8 as=0.78p ad=0.68p ps=7.84u pd=5.52u $ eight units, on at the reset code
xn_t3 tu3 t3 ntail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as bit 0, wider for the current
xp_t3d tu3 t3 vss vdd_osc sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as bit 0
xn_tsense tsense ntail vss vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ one finger of xn_tref, a third of its current
xp_tsense tsense tsense vdd_osc vdd_osc sg13_lv_pmos w=25u l=0.5u ng=50 as=4.3p ad=4.3p ps=43u pd=34u $ fifty unit fingers, so a unit is about 1% of the tail reference's current after the drain-voltage difference
c_tu0 tu0 vss 1f $ wire
c_tu1 tu1 vss 1f $ wire
c_tu2 tu2 vss 1f $ wire
c_tu3 tu3 vss 1f $ wire

* band reference
* the band units mirror a tenth of the coarse current, so a bank's bands span about the same
* ratio in every bank. Units from ibias left the upper banks a band span of 5% against 9% in
* bank 0, and the carries into banks 4 and 6 overlapped by only 2.2% at slow
xp_bcopy nband pcoarse vdd_osc vdd_osc sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one finger of xp_coarse
xn_bref nband nband vss vss sg13_lv_nmos w=2.16u l=2u as=0.73p ad=0.73p ps=5u pd=5u $ eight band bit 0 units, so band 7 adds about 9% at bank 0 and stays below the step to bank 1 at fast

* fine current
xp_finep fine pcoarse vdd_osc vdd_osc sg13_lv_pmos w=8.5u l=0.5u ng=2 as=2.3p ad=1.6p ps=13.3u pd=8.9u $ under a quarter of the coarse current, since the trim at code 8 scales it up again
xr_fdump fine sdump vss rppd w=1u l=35u $ 9 kohm, so the pair steers over the whole vctrl range
xp_fdump vss vctrl sdump sdump sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ own well, as its pair
xr_fring fine sring vss rppd w=1u l=35u $ as its pair
xp_fring ntail vref sring sring sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ own well, which keeps the tail in saturation at vctrl 0.85 V
xn_const pconst ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 20 uA
xp_const pconst pconst vdd_osc vdd_osc sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ 5 uA a finger
xp_vref vref pconst vdd_osc vdd_osc sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ 20 uA
xr_vref vref vss vss rppd w=1u l=100u $ 30 kohm, 0.6 V

* swing reference and load control
* the replica's drop at full tail current is held at the reference, so the load resistance
* falls as the tail current rises and the swing stays near 0.35 V in every setting.
* a quarter of the swing reference is rhigh, whose -2300 ppm/K lowers the swing as the ring
* slows when hot, so a setting holds its frequency from -40 to 125 C
xn_swing vswing ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 20 uA
xr_swing vdd_osc swing_mid vss rppd w=1u l=40.6u $ 12.6 kohm
xr_swingh swing_mid vswing vss rhigh w=1u l=3.4u $ 4.6 kohm, a quarter of the swing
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
xr_rep vdd_osc replica vss rppd w=2u l=84u $ seven loads in series
xp_rep replica vbp vdd_osc vdd_osc sg13_lv_pmos w=3.43u l=0.26u as=1.17p ad=1.17p ps=7.54u pd=7.54u $ a seventh of one load
xn_rtail rtail ntail vss vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u $ a seventh of one tail
xn_tref ntail ntail vss vss sg13_lv_nmos w=24u l=0.5u ng=3 as=5.76p ad=6.08p ps=34.1u pd=33.5u $ tail reference, so each tail carries 4.7 times its current

* bank select, inverted so that a set bit removes capacitance and the frequency rises with the bank
xp_kinv0 kon0 bank0 vdd_osc vdd_osc sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, since a 1.2 V bit leaves it just off
xn_kinv0 kon0 bank0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ outweighs the pull-up
xp_kinv1 kon1 bank1 vdd_osc vdd_osc sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as bit 0
xn_kinv1 kon1 bank1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as bit 0
xp_kinv2 kon2 bank2 vdd_osc vdd_osc sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as bit 0
xn_kinv2 kon2 bank2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as bit 0
c_kon0 kon0 vss 5f $ wire
c_kon1 kon1 vss 5f $ wire
c_kon2 kon2 vss 5f $ wire

* stage 1
xq_1a s1n outn tail1 vss npn13G2 Nx=2 selft=0 $ two emitters, below the peak-ft density at 1 mA
xq_1b s1p outp tail1 vss npn13G2 Nx=2 selft=0 $ as its pair
xr_1p vdd_osc s1p vss rppd w=2u l=12u $ fixed part of the load
xp_1p s1p vbp vdd_osc vdd_osc sg13_lv_pmos w=24u l=0.26u ng=4 as=6.48p ad=4.56p ps=38.2u pd=25.5u $ triode, sized for the top setting with the loop in range at slow
xc_1p s1p vss cap_cmim w=6u l=6u $ fixed part of the node capacitance
xc_s1p_k0 s1p s1p_k0 cap_cmim w=3u l=3u $ bank bit 0
xn_s1p_k0 s1p_k0 kon0 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch to vss, on while the bank bit is low
c_s1p_k0 s1p_k0 vss 1f $ wire
xc_s1p_k1 s1p s1p_k1 cap_cmim w=4.2u l=4.2u $ bank bit 1, a little under twice bit 0 to shorten the carries into banks 2 and 6
xn_s1p_k1 s1p_k1 kon1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ switch to vss, on while the bank bit is low
c_s1p_k1 s1p_k1 vss 1f $ wire
xc_s1p_k2 s1p s1p_k2 cap_cmim w=5.9u l=5.9u $ bank bit 2, under four times bit 0 to shorten the carry into bank 4
xn_s1p_k2 s1p_k2 kon2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ switch to vss, on while the bank bit is low
c_s1p_k2 s1p_k2 vss 1f $ wire
c_1p s1p vss 8f $ wire
xr_1n vdd_osc s1n vss rppd w=2u l=12u $ as its pair
xp_1n s1n vbp vdd_osc vdd_osc sg13_lv_pmos w=24u l=0.26u ng=4 as=6.48p ad=4.56p ps=38.2u pd=25.5u $ as its pair
xc_1n s1n vss cap_cmim w=6u l=6u $ as its pair
xc_s1n_k0 s1n s1n_k0 cap_cmim w=3u l=3u $ as stage 1
xn_s1n_k0 s1n_k0 kon0 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as stage 1
c_s1n_k0 s1n_k0 vss 1f $ wire
xc_s1n_k1 s1n s1n_k1 cap_cmim w=4.2u l=4.2u $ as stage 1
xn_s1n_k1 s1n_k1 kon1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as stage 1
c_s1n_k1 s1n_k1 vss 1f $ wire
xc_s1n_k2 s1n s1n_k2 cap_cmim w=5.9u l=5.9u $ as stage 1
xn_s1n_k2 s1n_k2 kon2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ as stage 1
c_s1n_k2 s1n_k2 vss 1f $ wire
c_1n s1n vss 8f $ wire
xn_tail1 tail1 ntail vss vss sg13_lv_nmos w=112u l=0.5u ng=14 as=23.7p ad=21.3p ps=134u pd=117u $ seven times the tail reference

* stage 2
xq_2a s2n s1p tail2 vss npn13G2 Nx=2 selft=0 $ as stage 1
xq_2b s2p s1n tail2 vss npn13G2 Nx=2 selft=0 $ as stage 1
xr_2p vdd_osc s2p vss rppd w=2u l=12u $ as stage 1
xp_2p s2p vbp vdd_osc vdd_osc sg13_lv_pmos w=24u l=0.26u ng=4 as=6.48p ad=4.56p ps=38.2u pd=25.5u $ as stage 1
xc_2p s2p vss cap_cmim w=6u l=6u $ as stage 1
xc_s2p_k0 s2p s2p_k0 cap_cmim w=3u l=3u $ as stage 1
xn_s2p_k0 s2p_k0 kon0 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as stage 1
c_s2p_k0 s2p_k0 vss 1f $ wire
xc_s2p_k1 s2p s2p_k1 cap_cmim w=4.2u l=4.2u $ as stage 1
xn_s2p_k1 s2p_k1 kon1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as stage 1
c_s2p_k1 s2p_k1 vss 1f $ wire
xc_s2p_k2 s2p s2p_k2 cap_cmim w=5.9u l=5.9u $ as stage 1
xn_s2p_k2 s2p_k2 kon2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ as stage 1
c_s2p_k2 s2p_k2 vss 1f $ wire
c_2p s2p vss 8f $ wire
xr_2n vdd_osc s2n vss rppd w=2u l=12u $ as stage 1
xp_2n s2n vbp vdd_osc vdd_osc sg13_lv_pmos w=24u l=0.26u ng=4 as=6.48p ad=4.56p ps=38.2u pd=25.5u $ as stage 1
xc_2n s2n vss cap_cmim w=6u l=6u $ as stage 1
xc_s2n_k0 s2n s2n_k0 cap_cmim w=3u l=3u $ as stage 1
xn_s2n_k0 s2n_k0 kon0 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as stage 1
c_s2n_k0 s2n_k0 vss 1f $ wire
xc_s2n_k1 s2n s2n_k1 cap_cmim w=4.2u l=4.2u $ as stage 1
xn_s2n_k1 s2n_k1 kon1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as stage 1
c_s2n_k1 s2n_k1 vss 1f $ wire
xc_s2n_k2 s2n s2n_k2 cap_cmim w=5.9u l=5.9u $ as stage 1
xn_s2n_k2 s2n_k2 kon2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ as stage 1
c_s2n_k2 s2n_k2 vss 1f $ wire
c_2n s2n vss 8f $ wire
xn_tail2 tail2 ntail vss vss sg13_lv_nmos w=112u l=0.5u ng=14 as=23.7p ad=21.3p ps=134u pd=117u $ as stage 1

* stage 3
xq_3a outn s2p tail3 vss npn13G2 Nx=2 selft=0 $ as stage 1
xq_3b outp s2n tail3 vss npn13G2 Nx=2 selft=0 $ as stage 1
xr_3p vdd_osc outp vss rppd w=2u l=12u $ as stage 1
xp_3p outp vbp vdd_osc vdd_osc sg13_lv_pmos w=24u l=0.26u ng=4 as=6.48p ad=4.56p ps=38.2u pd=25.5u $ as stage 1
xc_3p outp vss cap_cmim w=6u l=6u $ as stage 1
xc_outp_k0 outp outp_k0 cap_cmim w=3u l=3u $ as stage 1
xn_outp_k0 outp_k0 kon0 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as stage 1
c_outp_k0 outp_k0 vss 1f $ wire
xc_outp_k1 outp outp_k1 cap_cmim w=4.2u l=4.2u $ as stage 1
xn_outp_k1 outp_k1 kon1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as stage 1
c_outp_k1 outp_k1 vss 1f $ wire
xc_outp_k2 outp outp_k2 cap_cmim w=5.9u l=5.9u $ as stage 1
xn_outp_k2 outp_k2 kon2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ as stage 1
c_outp_k2 outp_k2 vss 1f $ wire
c_3p outp vss 8f $ wire
xr_3n vdd_osc outn vss rppd w=2u l=12u $ as stage 1
xp_3n outn vbp vdd_osc vdd_osc sg13_lv_pmos w=24u l=0.26u ng=4 as=6.48p ad=4.56p ps=38.2u pd=25.5u $ as stage 1
xc_3n outn vss cap_cmim w=6u l=6u $ as stage 1
xc_outn_k0 outn outn_k0 cap_cmim w=3u l=3u $ as stage 1
xn_outn_k0 outn_k0 kon0 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as stage 1
c_outn_k0 outn_k0 vss 1f $ wire
xc_outn_k1 outn outn_k1 cap_cmim w=4.2u l=4.2u $ as stage 1
xn_outn_k1 outn_k1 kon1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as stage 1
c_outn_k1 outn_k1 vss 1f $ wire
xc_outn_k2 outn outn_k2 cap_cmim w=5.9u l=5.9u $ as stage 1
xn_outn_k2 outn_k2 kon2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ as stage 1
c_outn_k2 outn_k2 vss 1f $ wire
c_3n outn vss 8f $ wire
xn_tail3 tail3 ntail vss vss sg13_lv_nmos w=112u l=0.5u ng=14 as=23.7p ad=21.3p ps=134u pd=117u $ as stage 1

.ends ring_vco

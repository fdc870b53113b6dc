* ring_vco
* self-heating is off in the bipolars, because its thermal node returns NaN in the operating point
.subckt ring_vco vdd_osc vss vctrl ibias b0 b1 b2 bank0 bank1 bank2 t0 t1 t2 t3 outp outn

* reference
xn_ref ibias ibias vss vss sg13_lv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ 100 uA from bias, ten 10 uA units

* mirror gate filter
* the bias cell's noise reaches every tail through this line, so the mirrors sit behind a pole near
* 17 kHz. No dc current flows in the resistor, and the mim capacitor has no gate current of its own
xr_filt ibias ibias_f vss rhigh w=0.5u l=135u $ 400 kohm
xc_filt1 ibias_f vss cap_cmim w=63u l=63u $ 6 pF
xc_filt2 ibias_f vss cap_cmim w=63u l=63u $ as its pair
xc_filt3 ibias_f vss cap_cmim w=63u l=63u $ as its pair
xc_filt4 ibias_f vss cap_cmim w=63u l=63u $ as its pair
c_ibias_f ibias_f vss 20f $ wire to the mirrors

* filter bypass at start-up
* the filter's 9.6 us time constant would outlast the bias wait, so a switch shorts the resistor
* until a timer, started by the ring's own current, runs out about 3 us after bias_en. The bias cell
* overshoots and settles only after about 2 us at slow, and the band search counts just as well
* with the switch on, because its noise is of no account there
xn_fsw ibias fshort ibias_f vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 1 kohm on, so the line follows ibias within 30 ns
xp_tmr tstart pconst vdd_osc vdd_osc sg13_lv_pmos w=0.3u l=8u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ about 0.3 uA, long for the time
xc_tmr tstart vss cap_cmim w=30u l=30u $ 1.35 pF
xp_inv fshort tstart vdd_osc vdd_osc sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, to limit the current while the timer ramps through
xn_inv fshort tstart vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as its pair
xn_trst tstart nobias vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the timer at zero while the bias is off
xp_npu nobias vss vdd_osc vdd_osc sg13_lv_pmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ weak pull-up, well under a microampere
xn_npd nobias ibias vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 5 uA once ibias is up, far above the pull-up
c_tstart tstart vss 2f $ wire
c_fshort fshort vss 2f $ wire
c_nobias nobias vss 2f $ wire

* coarse current
xn_base pcoarse ibias_f vss vss sg13_lv_nmos w=19u l=1u ng=10 as=4.18p ad=3.61p ps=27.2u pd=22.8u $ 95 uA, bank 0 band 0
xn_ksw0 pcoarse bank0 kank0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nmos switch, so a 1.2 V bit turns it fully on
xn_kank0 kank0 ibias_f vss vss sg13_lv_nmos w=1.4u l=1u as=0.48p ad=0.48p ps=3.48u pd=3.48u $ 7 uA, bank bit 0
xn_ksw1 pcoarse bank1 kank1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nmos switch
xn_kank1 kank1 ibias_f vss vss sg13_lv_nmos w=2.8u l=1u as=0.95p ad=0.95p ps=6.28u pd=6.28u $ 14 uA, bank bit 1
xn_ksw2 pcoarse bank2 kank2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nmos switch
xn_kank2 kank2 ibias_f vss vss sg13_lv_nmos w=5.6u l=1u ng=2 as=1.90p ad=1.06p ps=12.6u pd=6.36u $ 28 uA, bank bit 2
xn_bsw0 pcoarse b0 band0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nmos switch
xn_band0 band0 nband vss vss sg13_lv_nmos w=0.54u l=2u as=0.18p ad=0.18p ps=1.76u pd=1.76u $ a quarter of the band reference, band bit 0
xn_bsw1 pcoarse b1 band1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nmos switch
xn_band1 band1 nband vss vss sg13_lv_nmos w=1.08u l=2u as=0.37p ad=0.37p ps=2.84u pd=2.84u $ band bit 1
xn_bsw2 pcoarse b2 band2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nmos switch
xn_band2 band2 nband vss vss sg13_lv_nmos w=2.16u l=2u as=0.73p ad=0.73p ps=5u pd=5u $ band bit 2
xp_coarse pcoarse pcoarse vdd_osc vdd_osc sg13_lv_pmos w=80u l=0.5u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ coarse current, 95 to 158 uA. Twice the old diode and current, so pcoarse settles after a band step with the wider copies on it
xp_coarsec ntail pcoarse vdd_osc vdd_osc sg13_lv_pmos w=74.04u l=0.5u ng=20 as=15.5p ad=14.0p ps=98u pd=88u $ 0.93 of the coarse current, for the doubled tail reference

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
xn_tsense tsense ntail vss vss sg13_lv_nmos w=16u ng=2 l=0.5u as=3.96p ad=3.36p ps=23.4u pd=18.7u $ two fingers of xn_tref, a third of its current
xp_tsense tsense tsense vdd_osc vdd_osc sg13_lv_pmos w=25u l=0.5u ng=50 as=4.3p ad=4.3p ps=43u pd=34u $ fifty unit fingers, so a unit is about 1% of the tail reference's current after the drain-voltage difference
c_tu0 tu0 vss 1f $ wire
c_tu1 tu1 vss 1f $ wire
c_tu2 tu2 vss 1f $ wire
c_tu3 tu3 vss 1f $ wire

* band reference
* the band units mirror a twentieth of the coarse current, so a bank's bands span about the same
* ratio in every bank. Units from ibias left the upper banks a band span of 5% against 9% in
* bank 0, and the carries into banks 4 and 6 overlapped by only 2.2% at slow
xp_bcopy nband pcoarse vdd_osc vdd_osc sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one finger of xp_coarse, a twentieth of its current
xn_bref nband nband vss vss sg13_lv_nmos w=2.16u l=2u as=0.73p ad=0.73p ps=5u pd=5u $ four band bit 0 units, so band 7 adds about 9% at bank 0 and stays below the step to bank 1 at fast

* fine current
xp_finep fine pcoarse vdd_osc vdd_osc sg13_lv_pmos w=17u l=0.5u ng=4 as=3.8p ad=3.2p ps=21u pd=17.8u $ about a fifth of the coarse current, for the doubled tail reference
xr_fdump fine sdump vss rppd w=2u l=35u $ 4.5 kohm, so the pair steers twice the current over the whole vctrl range
xp_fdump vss vctrl sdump sdump sg13_lv_pmos w=8u ng=2 l=0.5u as=2.12p ad=1.52p ps=14.1u pd=9.52u $ own well, as its pair
xr_fring fine sring vss rppd w=2u l=35u $ as its pair
xp_fring ntail vref sring sring sg13_lv_pmos w=8u ng=2 l=0.5u as=2.12p ad=1.52p ps=14.1u pd=9.52u $ own well, which keeps the tail in saturation at vctrl 0.85 V
xn_const pconst ibias_f vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 20 uA
xp_const pconst pconst vdd_osc vdd_osc sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ 5 uA a finger
xp_vref vref pconst vdd_osc vdd_osc sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ 20 uA
xr_vref vref vss vss rppd w=1u l=100u $ 30 kohm, 0.6 V

* swing reference and load control
* the replica's drop at full tail current is held at the reference, so the load resistance
* falls as the tail current rises and the swing stays near 0.35 V in every setting.
* a quarter of the swing reference is rhigh, whose -2300 ppm/K lowers the swing as the ring
* slows when hot, so a setting holds its frequency from -40 to 125 C
xn_swing vswing ibias_f vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 20 uA
xr_swing vdd_osc swing_mid vss rppd w=1u l=40.6u $ 12.6 kohm
xr_swingh swing_mid vswing vss rhigh w=1u l=3.4u $ 4.6 kohm, a quarter of the swing
xn_shr vdd_osc replica rshift vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ follower, so the amplifier output reaches down to 0.4 V
xn_shs vdd_osc vswing sshift vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched follower
xn_shrb rshift ibias_f vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 20 uA
xn_shsb sshift ibias_f vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 20 uA
xn_ota ota ibias_f vss vss sg13_lv_nmos w=16u l=1u ng=8 as=3.8p ad=3.04p ps=22.8u pd=17.5u $ 80 uA, so the loop keeps its speed on twice the load gates
xn_otap otam rshift ota vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ input pair
xn_otan vbp sshift ota vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ input pair
xp_otam otam otam vdd_osc vdd_osc sg13_lv_pmos w=32u l=0.5u ng=8 as=7.6p ad=6.08p ps=45.7u pd=33.5u $ wide mirror, low drop
xp_otao vbp otam vdd_osc vdd_osc sg13_lv_pmos w=32u l=0.5u ng=8 as=7.6p ad=6.08p ps=45.7u pd=33.5u $ mirror output
xc_vbp vbp vdd_osc cap_cmim w=14.1u l=14.1u $ dominant pole of the swing loop, twice the area with the load gates

* replica half stage
xq_rep replica vdd_osc rtail vss npn13G2 Nx=4 selft=0 $ fully on, as in a stage
xr_rep vdd_osc replica vss rppd w=4u l=84u $ seven loads in series
xp_rep replica vbp vdd_osc vdd_osc sg13_lv_pmos w=6.86u l=0.26u ng=2 as=1.65p ad=1.17p ps=10.9u pd=7.54u $ a seventh of one load
xn_rtail rtail ntail vss vss sg13_lv_nmos w=32u l=0.5u ng=4 as=7.6p ad=6.08p ps=45.7u pd=33.5u $ a seventh of one tail
xn_tref ntail ntail vss vss sg13_lv_nmos w=48u l=0.5u ng=6 as=10.9p ad=11.5p ps=64u pd=63u $ tail reference, so each tail carries 4.7 times its current; twice the old width, so the ntail line settles as fast on the doubled tails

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
xq_1a s1n outn tail1 vss npn13G2 Nx=4 selft=0 $ four emitters, twice the stage current at the same density
xq_1b s1p outp tail1 vss npn13G2 Nx=4 selft=0 $ as its pair
xr_1p vdd_osc s1p vss rppd w=4u l=12u $ fixed part of the load, half the resistance for twice the current
xp_1p s1p vbp vdd_osc vdd_osc sg13_lv_pmos w=48u l=0.26u ng=8 as=12.2p ad=10.9p ps=72.3u pd=61u $ triode, sized for the top setting with the loop in range at slow
xc_1p s1p vss cap_cmim w=8.85u l=8.85u $ fixed part of the node capacitance, so every setting keeps its frequency at twice the current
xc_s1p_k0 s1p s1p_k0 cap_cmim w=4.26u l=4.26u $ bank bit 0
xn_s1p_k0 s1p_k0 kon0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ switch to vss, on while the bank bit is low
c_s1p_k0 s1p_k0 vss 1f $ wire
xc_s1p_k1 s1p s1p_k1 cap_cmim w=5.96u l=5.96u $ bank bit 1, a little under twice bit 0 to shorten the carries into banks 2 and 6
xn_s1p_k1 s1p_k1 kon1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ switch to vss, on while the bank bit is low
c_s1p_k1 s1p_k1 vss 1f $ wire
xc_s1p_k2 s1p s1p_k2 cap_cmim w=8.37u l=8.37u $ bank bit 2, under four times bit 0 to shorten the carry into bank 4
xn_s1p_k2 s1p_k2 kon2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.8p ad=3.04p ps=22.8u pd=17.5u $ switch to vss, on while the bank bit is low
c_s1p_k2 s1p_k2 vss 1f $ wire
c_1p s1p vss 12f $ wire, longer along the doubled pair and loads
xr_1n vdd_osc s1n vss rppd w=4u l=12u $ as its pair
xp_1n s1n vbp vdd_osc vdd_osc sg13_lv_pmos w=48u l=0.26u ng=8 as=12.2p ad=10.9p ps=72.3u pd=61u $ as its pair
xc_1n s1n vss cap_cmim w=8.85u l=8.85u $ as its pair
xc_s1n_k0 s1n s1n_k0 cap_cmim w=4.26u l=4.26u $ as stage 1
xn_s1n_k0 s1n_k0 kon0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as stage 1
c_s1n_k0 s1n_k0 vss 1f $ wire
xc_s1n_k1 s1n s1n_k1 cap_cmim w=5.96u l=5.96u $ as stage 1
xn_s1n_k1 s1n_k1 kon1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ as stage 1
c_s1n_k1 s1n_k1 vss 1f $ wire
xc_s1n_k2 s1n s1n_k2 cap_cmim w=8.37u l=8.37u $ as stage 1
xn_s1n_k2 s1n_k2 kon2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.8p ad=3.04p ps=22.8u pd=17.5u $ as stage 1
c_s1n_k2 s1n_k2 vss 1f $ wire
c_1n s1n vss 12f $ wire
xn_tail1 tail1 ntail vss vss sg13_lv_nmos w=224u l=0.5u ng=28 as=45.7p ad=43.3p ps=256u pd=240u $ 4.7 times the tail reference

* stage 2
xq_2a s2n s1p tail2 vss npn13G2 Nx=4 selft=0 $ as stage 1
xq_2b s2p s1n tail2 vss npn13G2 Nx=4 selft=0 $ as stage 1
xr_2p vdd_osc s2p vss rppd w=4u l=12u $ as stage 1
xp_2p s2p vbp vdd_osc vdd_osc sg13_lv_pmos w=48u l=0.26u ng=8 as=12.2p ad=10.9p ps=72.3u pd=61u $ as stage 1
xc_2p s2p vss cap_cmim w=8.85u l=8.85u $ as stage 1
xc_s2p_k0 s2p s2p_k0 cap_cmim w=4.26u l=4.26u $ as stage 1
xn_s2p_k0 s2p_k0 kon0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as stage 1
c_s2p_k0 s2p_k0 vss 1f $ wire
xc_s2p_k1 s2p s2p_k1 cap_cmim w=5.96u l=5.96u $ as stage 1
xn_s2p_k1 s2p_k1 kon1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ as stage 1
c_s2p_k1 s2p_k1 vss 1f $ wire
xc_s2p_k2 s2p s2p_k2 cap_cmim w=8.37u l=8.37u $ as stage 1
xn_s2p_k2 s2p_k2 kon2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.8p ad=3.04p ps=22.8u pd=17.5u $ as stage 1
c_s2p_k2 s2p_k2 vss 1f $ wire
c_2p s2p vss 12f $ wire
xr_2n vdd_osc s2n vss rppd w=4u l=12u $ as stage 1
xp_2n s2n vbp vdd_osc vdd_osc sg13_lv_pmos w=48u l=0.26u ng=8 as=12.2p ad=10.9p ps=72.3u pd=61u $ as stage 1
xc_2n s2n vss cap_cmim w=8.85u l=8.85u $ as stage 1
xc_s2n_k0 s2n s2n_k0 cap_cmim w=4.26u l=4.26u $ as stage 1
xn_s2n_k0 s2n_k0 kon0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as stage 1
c_s2n_k0 s2n_k0 vss 1f $ wire
xc_s2n_k1 s2n s2n_k1 cap_cmim w=5.96u l=5.96u $ as stage 1
xn_s2n_k1 s2n_k1 kon1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ as stage 1
c_s2n_k1 s2n_k1 vss 1f $ wire
xc_s2n_k2 s2n s2n_k2 cap_cmim w=8.37u l=8.37u $ as stage 1
xn_s2n_k2 s2n_k2 kon2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.8p ad=3.04p ps=22.8u pd=17.5u $ as stage 1
c_s2n_k2 s2n_k2 vss 1f $ wire
c_2n s2n vss 12f $ wire
xn_tail2 tail2 ntail vss vss sg13_lv_nmos w=224u l=0.5u ng=28 as=45.7p ad=43.3p ps=256u pd=240u $ as stage 1

* stage 3
xq_3a outn s2p tail3 vss npn13G2 Nx=4 selft=0 $ as stage 1
xq_3b outp s2n tail3 vss npn13G2 Nx=4 selft=0 $ as stage 1
xr_3p vdd_osc outp vss rppd w=4u l=12u $ as stage 1
xp_3p outp vbp vdd_osc vdd_osc sg13_lv_pmos w=48u l=0.26u ng=8 as=12.2p ad=10.9p ps=72.3u pd=61u $ as stage 1
xc_3p outp vss cap_cmim w=8.85u l=8.85u $ as stage 1
xc_outp_k0 outp outp_k0 cap_cmim w=4.26u l=4.26u $ as stage 1
xn_outp_k0 outp_k0 kon0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as stage 1
c_outp_k0 outp_k0 vss 1f $ wire
xc_outp_k1 outp outp_k1 cap_cmim w=5.96u l=5.96u $ as stage 1
xn_outp_k1 outp_k1 kon1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ as stage 1
c_outp_k1 outp_k1 vss 1f $ wire
xc_outp_k2 outp outp_k2 cap_cmim w=8.37u l=8.37u $ as stage 1
xn_outp_k2 outp_k2 kon2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.8p ad=3.04p ps=22.8u pd=17.5u $ as stage 1
c_outp_k2 outp_k2 vss 1f $ wire
c_3p outp vss 12f $ wire
xr_3n vdd_osc outn vss rppd w=4u l=12u $ as stage 1
xp_3n outn vbp vdd_osc vdd_osc sg13_lv_pmos w=48u l=0.26u ng=8 as=12.2p ad=10.9p ps=72.3u pd=61u $ as stage 1
xc_3n outn vss cap_cmim w=8.85u l=8.85u $ as stage 1
xc_outn_k0 outn outn_k0 cap_cmim w=4.26u l=4.26u $ as stage 1
xn_outn_k0 outn_k0 kon0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ as stage 1
c_outn_k0 outn_k0 vss 1f $ wire
xc_outn_k1 outn outn_k1 cap_cmim w=5.96u l=5.96u $ as stage 1
xn_outn_k1 outn_k1 kon1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u $ as stage 1
c_outn_k1 outn_k1 vss 1f $ wire
xc_outn_k2 outn outn_k2 cap_cmim w=8.37u l=8.37u $ as stage 1
xn_outn_k2 outn_k2 kon2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.8p ad=3.04p ps=22.8u pd=17.5u $ as stage 1
c_outn_k2 outn_k2 vss 1f $ wire
c_3n outn vss 12f $ wire
xn_tail3 tail3 ntail vss vss sg13_lv_nmos w=224u l=0.5u ng=28 as=45.7p ad=43.3p ps=256u pd=240u $ as stage 1

.ends ring_vco

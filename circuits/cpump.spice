* cpump
.subckt cpump vdd vss up upb dn dnb out ib icp0 icp1 icp2 icp3

* reference
xn_ref ib ib ref_s vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as the sink unit, takes ib
xn_refsw ref_s vdd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the unit switch drop
xn_mir pbias ib mir_s vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 12.5 uA to the source diode
xn_mirsw mir_s vdd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches the unit switch drop
xp_ref pbias pbias ref_p vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ same as the source unit
xp_refsw ref_p vss vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches the unit switch drop

* code inverters
xi_0 icp0_n icp0 vdd vss sg13g2_inv_1 $ static control, smallest cell
xi_1 icp1_n icp1 vdd vss sg13g2_inv_1
xi_2 icp2_n icp2 vdd vss sg13g2_inv_1
xi_3 icp3_n icp3 vdd vss sg13g2_inv_1

* source units, 12.5 uA each
xp_u pu_s vss vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ always on, 12.5 uA at 10 mV
xp_u0 src pbias pu_s vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one unit
xp_s0 p0_s icp0_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit switch
xp_b0 src pbias p0_s vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one unit
xp_s1 p1_s icp1_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=1.28p ps=4.68u pd=8.68u $ two unit switches
xp_b1 src pbias p1_s vdd sg13_lv_pmos w=20u l=2u ng=2 as=3.4p ad=6.8p ps=20.68u pd=41.36u $ two units
xp_s2 p2_s icp2_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.36p ad=2.04p ps=9.36u pd=13.02u $ four unit switches
xp_b2 src pbias p2_s vdd sg13_lv_pmos w=40u l=2u ng=4 as=6.8p ad=10.2p ps=41.36u pd=62.04u $ four units
xp_s3 p3_s icp3_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=2.72p ad=3.4p ps=18.72u pd=21.7u $ eight unit switches
xp_b3 src pbias p3_s vdd sg13_lv_pmos w=80u l=2u ng=8 as=13.6p ad=17p ps=82.72u pd=103.4u $ eight units

* sink units, 12.5 uA each
xn_u nu_s vdd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ always on
xn_u0 snk nbias nu_s vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit
xn_s0 n0_s icp0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit switch
xn_b0 snk nbias n0_s vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit
xn_s1 n1_s icp1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.34p ad=0.68p ps=2.68u pd=5.36u $ two unit switches
xn_b1 snk nbias n1_s vss sg13_lv_nmos w=8u l=2u ng=2 as=1.36p ad=2.72p ps=8.68u pd=17.36u $ two units
xn_s2 n2_s icp2 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=0.68p ad=1.02p ps=5.36u pd=7.02u $ four unit switches
xn_b2 snk nbias n2_s vss sg13_lv_nmos w=16u l=2u ng=4 as=2.72p ad=4.08p ps=17.36u pd=26.04u $ four units
xn_s3 n3_s icp3 vss vss sg13_lv_nmos w=8u l=0.13u ng=8 as=1.36p ad=1.7p ps=10.72u pd=12.4u $ eight unit switches
xn_b3 snk nbias n3_s vss sg13_lv_nmos w=32u l=2u ng=8 as=5.44p ad=6.8p ps=34.72u pd=43.4u $ eight units

* steering switches
xp_main out upb src vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=9.36u pd=17.36u $ 20 mV at 200 uA
xp_dum dum up src vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=9.36u pd=17.36u $ mirrors the main switch
xn_main out dn snk vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=5.36u pd=9.36u $ 20 mV at 200 uA
xn_dum dum dnb snk vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=5.36u pd=9.36u $ mirrors the main switch

* dummy-branch follower
* With both switches on the dummy side, dum settles only where the source and the sink currents
* are equal, so the amplifier holds dum on out by trimming the sink gate. That keeps the charge
* sharing small and also makes the up and down currents equal at the present out voltage.
xp_tail tail pbias vdd vdd sg13_lv_pmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ quarter unit, 3 uA so the loop stays slow
xp_in1 fold dum tail tail sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion, reaches 0.85 V at 1.14 V supply
xp_in2 nbias out tail tail sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion
xn_ld1 fold fold vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror load
xn_ld2 nbias fold vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror load
xr_z nbias comp vss rppd w=1u l=23u $ 6 kohm, zero below the crossover
xc_c comp vss cap_cmim w=73u l=73u $ 8 pF, dominant pole
xc_d dum vss cap_cmim w=51.6u l=51.6u $ 4 pF, holds dum through short pulses
cw_src src vss 20f $ wire across the source array
cw_snk snk vss 20f $ wire across the sink array
.ends cpump

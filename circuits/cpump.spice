* cpump
.subckt cpump vdd vss up upb dn dnb out ib icp0 icp1 icp2 icp3 icp4 icp5 icp6

* reference
xn_ref ib ib ref_s vss sg13_lv_nmos w=12.5u l=2u ng=25 as=2.21p ad=2.21p ps=21.84u pd=21.84u $ 25 units, takes ib
xn_refsw ref_s vdd vss vss sg13_lv_nmos w=3.75u l=0.13u ng=25 as=0.663p ad=0.663p ps=12.74u pd=12.74u $ matches the unit switch drop
xn_mir pbias ib mir_s vss sg13_lv_nmos w=12.5u l=2u ng=25 as=2.21p ad=2.21p ps=21.84u pd=21.84u $ ib to the source diode
xn_mirsw mir_s vdd vss vss sg13_lv_nmos w=3.75u l=0.13u ng=25 as=0.663p ad=0.663p ps=12.74u pd=12.74u $ matches the unit switch drop
xp_ref pbias pbias ref_p vdd sg13_lv_pmos w=25u l=2u ng=25 as=4.42p ad=4.42p ps=34.84u pd=34.84u $ 25 units, sets the source unit to ib/25
xp_refsw ref_p vss vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=25 as=1.326p ad=1.326p ps=16.64u pd=16.64u $ matches the unit switch drop

* code inverters
xi_0 icp0_n icp0 vdd vss sg13g2_inv_1 $ static control, smallest cell
xi_1 icp1_n icp1 vdd vss sg13g2_inv_1
xi_2 icp2_n icp2 vdd vss sg13g2_inv_1
xi_3 icp3_n icp3 vdd vss sg13g2_inv_1
xi_4 icp4_n icp4 vdd vss sg13g2_inv_1
xi_5 icp5_n icp5 vdd vss sg13g2_inv_1
xi_6 icp6_n icp6 vdd vss sg13g2_inv_1

* source units, ib/25 each
xp_s0 p0_s icp0_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch of one unit
xp_b0 src pbias p0_s vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit
xp_s1 p1_s icp1_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.102p ps=2.56u pd=1.28u $ switch, same drop as the unit
xp_b1 src pbias p1_s vdd sg13_lv_pmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u $ 2 units
xp_s2 p2_s icp2_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.306p ad=0.204p ps=3.84u pd=2.56u $ switch, same drop as the unit
xp_b2 src pbias p2_s vdd sg13_lv_pmos w=4u l=2u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u $ 4 units
xp_s3 p3_s icp3_n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=8 as=0.51p ad=0.408p ps=6.4u pd=5.12u $ switch, same drop as the unit
xp_b3 src pbias p3_s vdd sg13_lv_pmos w=8u l=2u ng=8 as=1.7p ad=1.36p ps=13.4u pd=10.72u $ 8 units
xp_s4 p4_s icp4_n vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=16 as=0.918p ad=0.816p ps=11.52u pd=10.24u $ switch, same drop as the unit
xp_b4 src pbias p4_s vdd sg13_lv_pmos w=16u l=2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ 16 units
xp_s5 p5_s icp5_n vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=32 as=1.734p ad=1.632p ps=21.76u pd=20.48u $ switch, same drop as the unit
xp_b5 src pbias p5_s vdd sg13_lv_pmos w=32u l=2u ng=32 as=5.78p ad=5.44p ps=45.56u pd=42.88u $ 32 units
xp_s6 p6_s icp6_n vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=64 as=3.366p ad=3.264p ps=42.24u pd=40.96u $ switch, same drop as the unit
xp_b6 src pbias p6_s vdd sg13_lv_pmos w=64u l=2u ng=64 as=11.22p ad=10.88p ps=88.44u pd=85.76u $ 64 units

* sink units, matched to the source by the follower
xn_s0 n0_s icp0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ switch, same drop as the unit
xn_b0 snk nbias n0_s vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one unit
xn_s1 n1_s icp1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u $ switch, same drop as the unit
xn_b1 snk nbias n1_s vss sg13_lv_nmos w=1u l=2u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u $ 2 units
xn_s2 n2_s icp2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.153p ad=0.102p ps=2.94u pd=1.96u $ switch, same drop as the unit
xn_b2 snk nbias n2_s vss sg13_lv_nmos w=2u l=2u ng=4 as=0.51p ad=0.34p ps=5.04u pd=3.36u $ 4 units
xn_s3 n3_s icp3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u $ switch, same drop as the unit
xn_b3 snk nbias n3_s vss sg13_lv_nmos w=4u l=2u ng=8 as=0.85p ad=0.68p ps=8.4u pd=6.72u $ 8 units
xn_s4 n4_s icp4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.459p ad=0.408p ps=8.82u pd=7.84u $ switch, same drop as the unit
xn_b4 snk nbias n4_s vss sg13_lv_nmos w=8u l=2u ng=16 as=1.53p ad=1.36p ps=15.12u pd=13.44u $ 16 units
xn_s5 n5_s icp5 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=32 as=0.867p ad=0.816p ps=16.66u pd=15.68u $ switch, same drop as the unit
xn_b5 snk nbias n5_s vss sg13_lv_nmos w=16u l=2u ng=32 as=2.89p ad=2.72p ps=28.56u pd=26.88u $ 32 units
xn_s6 n6_s icp6 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=64 as=1.683p ad=1.632p ps=32.34u pd=31.36u $ switch, same drop as the unit
xn_b6 snk nbias n6_s vss sg13_lv_nmos w=32u l=2u ng=64 as=5.61p ad=5.44p ps=55.44u pd=53.76u $ 64 units

* steering switches
xp_main out upb src vdd sg13_lv_pmos w=6.2u l=0.13u ng=2 as=1.05p ad=2.11p ps=7.64u pd=15.28u $ small, its channel charge moves the lock point
xp_dum dum up src vdd sg13_lv_pmos w=6.2u l=0.13u ng=2 as=1.05p ad=2.11p ps=7.64u pd=15.28u $ mirrors the main switch
xn_main out dn snk vss sg13_lv_nmos w=3.1u l=0.13u ng=2 as=0.53p ad=1.05p ps=4.44u pd=8.88u $ small, its channel charge moves the lock point
xn_dum dum dnb snk vss sg13_lv_nmos w=3.1u l=0.13u ng=2 as=0.53p ad=1.05p ps=4.44u pd=8.88u $ mirrors the main switch

* dummy-branch follower
* With both switches on the dummy side, dum settles only where the source and the sink currents
* are equal, so the amplifier holds dum on out by trimming the sink gate. That keeps the charge
* sharing small and also makes the up and down currents equal at the present out voltage.
xp_tail tail pbias vdd vdd sg13_lv_pmos w=6u l=2u ng=6 as=1.36p ad=1.02p ps=10.72u pd=8.04u $ six units, 3 uA so the loop stays slow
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

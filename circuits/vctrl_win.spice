* vctrl_win
* the vctrl pin is the gate of one 2u/0.3u pmos and one 1u/0.5u nmos, each with its source on
* a pair's common node, which follows vctrl by about half: 5.5 fF in all (ac at 0.6 V, typ)
.subckt vctrl_win vdd vss vctrl vlo vhi win_lo win_hi

* thresholds
* equal segments from vlo to vhi, so the taps sit at a fifth and four fifths of the fine range
xr_l1 vlo ref_lo vss rhigh w=0.5u l=36.8u $ 100 kohm, 1 uA from the regulators
xr_l2 ref_lo mid_a vss rhigh w=0.5u l=36.8u $ as xr_l1
xr_l3 mid_a mid_b vss rhigh w=0.5u l=36.8u $ as xr_l1
xr_l4 mid_b ref_hi vss rhigh w=0.5u l=36.8u $ as xr_l1
xr_l5 ref_hi vhi vss rhigh w=0.5u l=36.8u $ as xr_l1
c_ref_lo ref_lo vss 5f $ wire
c_ref_hi ref_hi vss 5f $ wire

* bias
xr_bias vdd nbias vss rhigh w=0.5u l=132u $ 360 kohm, about 2 uA
xn_bias nbias nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reference diode
xn_pref pbias nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 uA into the pmos reference
xp_pref pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pmos reference diode

* low comparator, pmos pair for the 0.45 V input
xp_ltail ltail pbias vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA
xp_lin lout1 vctrl ltail vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak inversion, leaves the tail 0.19 V at slow_cold and 1.14 V
xp_lref ldiode ref_lo ltail vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched
xn_lload ldiode ldiode vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror
xn_lmir lout1 ldiode vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror
xn_lgain lout2 lout1 vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the mirror, to balance the 2 uA source
xp_lsrc lout2 pbias vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA
xp_linv win_lo lout2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output inverter
xn_linv win_lo lout2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ output inverter
c_lout2 lout2 vss 1f $ wire

* high comparator, nmos pair for the 0.75 V input
xn_htail htail nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 uA
xn_hin hdiode vctrl htail vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak inversion
xn_href hout1 ref_hi htail vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched
xp_hload hdiode hdiode vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror
xp_hmir hout1 hdiode vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror
xp_hgain hout2 hout1 vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the mirror, to balance the 2 uA sink
xn_hsrc hout2 nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 uA
xp_hinv win_hi hout2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output inverter
xn_hinv win_hi hout2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ output inverter
c_hout2 hout2 vss 1f $ wire
.ends vctrl_win

* div23
.subckt div23 vdd vss cip cin mip min p cop con mop mon

* p1 latch, not q and not s, transparent while the clock is low
xr_p1a vdd p1p vss rppd w=0.5u l=4u $ 2.2 k, about 0.4 V swing
xr_p1b vdd p1n vss rppd w=0.5u l=4u $ 2.2 k, about 0.4 V swing
xm_p1x1 p1p qp p1_track vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ switches on 0.2 V against vref
xm_p1x2 p1p sp p1_track vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ swallow input, as above
xm_p1y p1n vref p1_track vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ reference side, same size as each input
xm_p1h1 p1n p1p p1_hold vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ loop gain above 2
xm_p1h2 p1p p1n p1_hold vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ loop gain above 2
xm_p1c1 p1_track cin p1_tail vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.7u pd=20.7u $ wide, steers on 75 mV a side
xm_p1c2 p1_hold cip p1_tail vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.7u pd=20.7u $ wide, steers on 75 mV a side
xr_p1t p1_tail vss vss rppd w=1u l=2u $ 280 uA at a 0.75 V clock common mode, less in later cells

* p2 latch, q follows p1, transparent while the clock is high
xr_p2a vdd qp vss rppd w=0.5u l=4u $ 2.2 k, about 0.4 V swing
xr_p2b vdd qn vss rppd w=0.5u l=4u $ 2.2 k, about 0.4 V swing
xm_p2x1 qn p1p p2_track vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as the p1 inputs
xm_p2x2 qp p1n p2_track vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as the p1 inputs
xm_p2h1 qn qp p2_hold vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ loop gain above 2
xm_p2h2 qp qn p2_hold vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ loop gain above 2
xm_p2c1 p2_track cip p2_tail vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.7u pd=20.7u $ wide, steers on 75 mV a side
xm_p2c2 p2_hold cin p2_tail vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.7u pd=20.7u $ wide, steers on 75 mV a side
xr_p2t p2_tail vss vss rppd w=1u l=2u $ 280 uA at a 0.75 V clock common mode, less in later cells

* e1 latch, modulus out = mi and q, transparent while the clock is low
xr_e1a vdd mop vss rppd w=0.5u l=8u $ 4.4 k, the same swing at half the current
xr_e1b vdd mon vss rppd w=0.5u l=8u $ 4.4 k, the same swing at half the current
xm_e1x1 mop min e1_track vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as the p1 inputs
xm_e1x2 mop qn e1_track vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as the p1 inputs
xm_e1y mon vref e1_track vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reference side, same size as each input
xm_e1h1 mon mop e1_hold vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half the p latch size
xm_e1h2 mop mon e1_hold vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half the p latch size
xm_e1c1 e1_track cin e1_tail vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u $ half the p latch size
xm_e1c2 e1_hold cip e1_tail vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u $ half the p latch size
xr_e1t e1_tail vss vss rppd w=1u l=4u $ half the p latch current

* e2 latch, swallow = mo and p, transparent while the clock is high
xr_e2a vdd sp vss rppd w=0.5u l=8u $ 4.4 k, the same swing at half the current
xr_e2b vdd sn vss rppd w=0.5u l=8u $ 4.4 k, the same swing at half the current
xm_e2x1 sp mon e2_track vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as the p1 inputs
xm_e2x2 sp pb e2_track vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cmos level, wins outright while p is low
xm_e2y sn vref e2_track vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reference side, same size as each input
xm_e2h1 sn sp e2_hold vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half the p latch size
xm_e2h2 sp sn e2_hold vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half the p latch size
xm_e2c1 e2_track cip e2_tail vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u $ half the p latch size
xm_e2c2 e2_hold cin e2_tail vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u $ half the p latch size
xr_e2t e2_tail vss vss rppd w=1u l=4u $ half the p latch current

* program bit, held back past the last read of the cycle before
xr_p p p_late vss rppd w=0.5u l=19u $ 10 k, about 0.55 ns with the capacitor
xc_p p_late vss cap_cmim w=6u l=6u $ 55 fF
xi_p pb p_late vdd vss sg13g2_inv_1 $ static, smallest cell

* reference at the middle of the swing
xr_ref1 sp vref vss rppd w=0.5u l=38u $ 20 k each, 10 uA across the pair
xr_ref2 sn vref vss rppd w=0.5u l=38u $ 20 k each, 10 uA across the pair
xc_ref vref vss cap_cmim w=6u l=6u $ holds vref through a transition

* clock out, shifted down to the clock input range
xr_shp1 qp cop vss rppd w=0.5u l=19u $ 10 k, divides by 0.73 with the lower arm
xr_shp2 cop vss vss rppd w=0.5u l=52u $ 27 k
xc_shp qp cop cap_cmim w=12u l=12u $ cancels the divider pole on the next cell's clock gates
xr_shn1 qn con vss rppd w=0.5u l=19u $ 10 k, divides by 0.73 with the lower arm
xr_shn2 con vss vss rppd w=0.5u l=52u $ 27 k
xc_shn qn con cap_cmim w=12u l=12u $ cancels the divider pole on the next cell's clock gates
cw_cop cop vss 5f $ wire to the next cell
cw_con con vss 5f $ wire to the next cell
.ends div23

* bias
.subckt bias vdd_osc vss en ib_vco ib_buf ib_cp vlo vmid vhi

* enable level shift
xn_en1 enable_n en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ outweighs the weak pull-up at en = 1.14 V
xp_en1 enable_n en vdd_osc vdd_osc sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, since en high leaves it 0.3 V on
xn_en2 enable enable_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ plain inverter
xp_en2 enable enable_n vdd_osc vdd_osc sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ plain inverter

* disable
xp_off1 gate enable vdd_osc vdd_osc sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
xp_off2 cascode enable vdd_osc vdd_osc sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
xp_off3 drive_hi enable vdd_osc vdd_osc sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
xn_off4 start enable_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
xn_off5 drive_lo enable_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch

* core
* self-heating off, because the vbic thermal node fails to converge at 125 C in start-up
* and the bipolars dissipate microwatts
xp_a drain_a gate vdd_osc vdd_osc sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ unit source, 12.5 uA at low overdrive
xp_ac core_a cascode drain_a vdd_osc sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ unit cascode
xp_b drain_b gate vdd_osc vdd_osc sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ unit source
xp_bc core_b cascode drain_b vdd_osc sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ unit cascode
xq_a core_a core_a vss vss npn13G2 Nx=1 selft=0 $ one emitter
xq_b1 delta delta vss vss npn13G2 Nx=1 selft=0 $ eight emitters
xq_b2 delta delta vss vss npn13G2 Nx=1 selft=0 $ as xq_b1
xq_b3 delta delta vss vss npn13G2 Nx=1 selft=0 $ as xq_b1
xq_b4 delta delta vss vss npn13G2 Nx=1 selft=0 $ as xq_b1
xq_b5 delta delta vss vss npn13G2 Nx=1 selft=0 $ as xq_b1
xq_b6 delta delta vss vss npn13G2 Nx=1 selft=0 $ as xq_b1
xq_b7 delta delta vss vss npn13G2 Nx=1 selft=0 $ as xq_b1
xq_b8 delta delta vss vss npn13G2 Nx=1 selft=0 $ as xq_b1
xr_0 core_b delta vss rppd w=1u l=46.2u $ delta vbe over R0
xr_a core_a vss vss rppd w=1u l=345u $ vbe over R1
xr_b core_b vss vss rppd w=1u l=345u $ vbe over R1

* amplifier
xn_in1 fold core_b tail vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ weak inversion, low offset
xn_in2 gate core_a tail vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ weak inversion, low offset
xp_ld1 fold fold vdd_osc vdd_osc sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit density, so gate sits where the mirrors need it
xp_ld2 gate fold vdd_osc vdd_osc sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit density
xn_tail tail nref vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.1 uA
xc_gate gate vdd_osc cap_cmim w=20u l=20u $ dominant pole, and holds gate to the supply

* nmos and cascode bias
xp_n nref gate vdd_osc vdd_osc sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ half unit, no cascode so it starts first
xn_ref nref nref vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reference diode
xn_cas cascode nref vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.1 uA
xp_cas cascode cascode vdd_osc vdd_osc sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets about 0.25 V across the sources

* start-up
xp_st start enable_n vdd_osc vdd_osc sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, well under 1 uA
xq_st start core_a vss vss npn13G2 Nx=1 selft=0 $ trips once the core diode conducts
xn_st gate start vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulls the mirror gates down

* outputs
xp_vco drain_vco gate vdd_osc vdd_osc sg13_lv_pmos w=64u l=2u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ eight units, 100 uA
xp_vcoc ib_vco cascode drain_vco vdd_osc sg13_lv_pmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ eight units
xp_buf drain_buf gate vdd_osc vdd_osc sg13_lv_pmos w=64u l=2u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ eight units, 100 uA
xp_bufc ib_buf cascode drain_buf vdd_osc sg13_lv_pmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ eight units
xp_cp drain_cp gate vdd_osc vdd_osc sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ one unit, 12.5 uA
xp_cpc ib_cp cascode drain_cp vdd_osc sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ one unit

* ladder references
xp_ref drain_ref gate vdd_osc vdd_osc sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ half unit, 6.25 uA
xp_refc ref_hi cascode drain_ref vdd_osc sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ half unit
xr_ref1 ref_hi ref_lo vss rppd w=1u l=311.6u $ 80 kohm
xr_ref2 ref_lo vss vss rppd w=1u l=218u $ 56 kohm

* vhi regulator
xn_hi1 fold_hi vhi tail_hi vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion
xn_hi2 drive_hi ref_hi tail_hi vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion
xp_hi1 fold_hi fold_hi vdd_osc vdd_osc sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load
xp_hi2 drive_hi fold_hi vdd_osc vdd_osc sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load
xn_hit tail_hi nref vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.1 uA
xp_hi vhi drive_hi vdd_osc vdd_osc sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ sources chain and load
xc_hi drive_hi vdd_osc cap_cmim w=20u l=20u $ dominant pole

* vlo regulator
xp_lo1 fold_lo vlo tail_lo vdd_osc sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion
xp_lo2 drive_lo ref_lo tail_lo vdd_osc sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion
xn_lo1 fold_lo fold_lo vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load
xn_lo2 drive_lo fold_lo vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror load
xp_lot tail_lo gate vdd_osc vdd_osc sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ quarter unit, 3.1 uA
xn_lo vlo drive_lo vss vss sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ sinks chain and load
xc_lo drive_lo vss cap_cmim w=20u l=20u $ dominant pole

* ladder
xr_hi vhi vmid vss rppd w=2u l=38u $ 5 kohm
xr_mid vmid vlo vss rppd w=2u l=38u $ 5 kohm
.ends bias

* bb_sampler
.subckt bb_sampler vdd vss clk d early trim0 trim1 trim2 trim3 trim4

* input inverters
* Both pins drive the same cell with the same load behind it. d and the PFD's reference input come
* from matched inv_4 stages of ref_buf, and clk shares the DTC's output gate with the PFD, so an
* unequal edge rate moves the sampler's decision and the pump's lock point alike. A capacitor that
* matches the two edge rates at these pins moves the decision away from the lock point instead.
xi1 clkb clk vdd vss sg13g2_inv_2 $ fanout of one behind it
xi2 db d vdd vss sg13g2_inv_2 $ equal to xi1
xi3 ck clkb vdd vss sg13g2_inv_1 $ sense clock, drives tail and four precharge gates (about 9 fF)
xi4 dummy db vdd vss sg13g2_inv_1 $ copy of xi3, so db carries the load of clkb
cw1 dummy vss 9f $ stands in for the ck load

* clock trim
* Each unit is an nmos whose gate sits on clkb and whose source and drain follow the inverted bit.
* With the bit set the channel inverts while clkb falls from vdd to the next stage's threshold and
* slows that edge, with the bit clear the channel stays off, so a higher code delays the ramp.
* The channel charge flows out through the control inverter, so each inverter grows with its
* group. With inv_1 on all five, the step from code 15 to 16 was a twentieth of the others.
xt_0 trim0_n trim0 vdd vss sg13g2_inv_1 $ static control, smallest cell
xt_1 trim1_n trim1 vdd vss sg13g2_inv_1
xt_2 trim2_n trim2 vdd vss sg13g2_inv_2 $ two units a drive strength from here up
xt_3 trim3_n trim3 vdd vss sg13g2_inv_4
xt_4 trim4_n trim4 vdd vss sg13g2_inv_8
xu_0 trim0_n clkb trim0_n vss sg13_lv_nmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one unit, about 1.5 ps
xu_1 trim1_n clkb trim1_n vss sg13_lv_nmos w=1u l=0.26u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u $ 2 units
xu_2 trim2_n clkb trim2_n vss sg13_lv_nmos w=2u l=0.26u ng=4 as=0.51p ad=0.51p ps=5.04u pd=5.04u $ 4 units
xu_3 trim3_n clkb trim3_n vss sg13_lv_nmos w=4u l=0.26u ng=8 as=0.85p ad=0.85p ps=8.4u pd=8.4u $ 8 units
xu_4 trim4_n clkb trim4_n vss sg13_lv_nmos w=8u l=0.26u ng=16 as=1.53p ad=1.53p ps=15.1u pd=15.1u $ 16 units

* replica of the trim at code 16
* db carries the same array with its controls tied, so code 16 leaves the two paths equal.
xr_4 vss db vss vss sg13_lv_nmos w=8u l=0.26u ng=16 as=1.53p ad=1.53p ps=15.1u pd=15.1u $ the MSB, always on
xr_0 vdd db vdd vss sg13_lv_nmos w=7.5u l=0.26u ng=15 as=1.36p ad=1.36p ps=13.4u pd=13.4u $ the LSBs, always off

* ramps
* Both edges become slow ramps of about 250 ps (20 to 80%), and the sense amplifier compares the two ramps
* while both are still rising. The decision then depends on the edge order alone, not on a
* threshold or on the delay of the sense clock.
xi5 rampc clkb vdd vss sg13g2_inv_1 $ weak driver sets the ramp slope with xc1
xi6 rampd db vdd vss sg13g2_inv_1 $ weak driver sets the ramp slope with xc2
xc1 rampc vss cap_cmim w=5.2u l=5.2u $ 40 fF, about 170 ps to vdd/2 behind inv_1
xc2 rampd vss cap_cmim w=5.2u l=5.2u $ 40 fF, equal to xc1

* strongarm
xm1 tail ck vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the pair width, so the pair sets the current
xm2 xd rampd tail vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long and wide for matching, 4 fF on the ramp
xm3 xc rampc tail vss sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ equal to xm2
xm4 outd outc xd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ latch, small for fast regeneration
xm5 outc outd xc vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to xm4
xm6 outd outc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ latch, holds the result while ck is high
xm7 outc outd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to xm6
xm8 outd ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge, minimum width, resets well within the clk low time
xm9 outc ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to xm8
xm10 xd ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge of the inner nodes, avoids memory
xm11 xc ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to xm10

* sr latch
* Inverters isolate the sense nodes from the latch, whose input load depends on its state and
* would otherwise give the sampler a memory of the last decision.
xi7 setd outd vdd vss sg13g2_inv_1 $ equal loads on outd and outc
xi8 setc outc vdd vss sg13g2_inv_1 $ equal to xi7
xi9 qb setd q vdd vss sg13g2_nor2_1 $ smallest nor, set side
xi10 q setc qb vdd vss sg13g2_nor2_1 $ equal to xi9, reset side
xi11 early q vdd vss sg13g2_buf_2 $ drives the route to the logic
xi12 qload qb vdd vss sg13g2_buf_2 $ copy of xi11, balances q and qb

* estimated wire loads
cw2 ck vss 3f
cw3 rampc vss 1f
cw4 rampd vss 1f
cw5 outd vss 1f
cw6 outc vss 1f
cw7 q vss 1f
cw8 qb vss 1f
cw9 setd vss 1f
cw10 setc vss 1f
.ends bb_sampler

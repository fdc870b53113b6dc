* dtc

.subckt dtc vdd vss in out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 bypass

* input
xi1 inb in vdd vss sg13g2_inv_2
xi2 short inb vdd vss sg13g2_inv_1 $ bypass path

* reset window: x and y are held at vdd for about 1 ns after the falling edge, then the plates take the new code
xl0 late0 in vdd vss sg13g2_dlygate4sd3_1
xl1 late1 late0 vdd vss sg13g2_dlygate4sd3_1
xl2 late2 late1 vdd vss sg13g2_dlygate4sd3_1
xl3 late late2 vdd vss sg13g2_dlygate4sd3_1
xi3 rstn inb late vdd vss sg13g2_nand2_2 $ low from the falling edge of in until late falls
xi4 enb rstn vdd vss sg13g2_inv_2 $ releases the plates after the resets are off

* plate drivers: a plate falls when its bit is low; each inverter is as wide as its group, so every unit sees the same source resistance
xg0 q0 c0 enb vdd vss sg13g2_nor2_1
xd0 p0 q0 vdd vss sg13g2_inv_1
xg1 q1 c1 enb vdd vss sg13g2_nor2_1
xd1 p1 q1 vdd vss sg13g2_inv_2
xg2 q2 c2 enb vdd vss sg13g2_nor2_1
xd2 p2 q2 vdd vss sg13g2_inv_4
xg3 q3 c3 enb vdd vss sg13g2_nor2_1
xd3 p3 q3 vdd vss sg13g2_inv_8
xg4 q4 c4 enb vdd vss sg13g2_nor2_1
xd4 p4 q4 vdd vss sg13g2_inv_16
xg5 q5 c5 enb vdd vss sg13g2_nor2_1
xd5 p5 q5 vdd vss sg13g2_inv_1
xg6 q6 c6 enb vdd vss sg13g2_nor2_1
xd6 p6 q6 vdd vss sg13g2_inv_2
xg7 q7 c7 enb vdd vss sg13g2_nor2_1
xd7 p7 q7 vdd vss sg13g2_inv_4
xg8 q8 c8 enb vdd vss sg13g2_nor2_1
xd8 p8 q8 vdd vss sg13g2_inv_8
xg9 q9 c9 enb vdd vss sg13g2_nor2_1
xd9 p9 q9 vdd vss sg13g2_inv_16

* ramp node x: coarse units, c9 to c5 as 16, 8, 4, 2 and 1 units; a unit is 32 steps
xp1 x rstn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ reset to vdd, wide to settle within the window
xcx0 x p9 cap_cmim w=1.6u l=1.6u $ unit
xcx1 x p9 cap_cmim w=1.6u l=1.6u $ unit
xcx2 x p9 cap_cmim w=1.6u l=1.6u $ unit
xcx3 x p9 cap_cmim w=1.6u l=1.6u $ unit
xcx4 x p9 cap_cmim w=1.6u l=1.6u $ unit
xcx5 x p9 cap_cmim w=1.6u l=1.6u $ unit
xcx6 x p9 cap_cmim w=1.6u l=1.6u $ unit
xcx7 x p9 cap_cmim w=1.6u l=1.6u $ unit
xcx8 x p9 cap_cmim w=1.6u l=1.6u $ unit
xcx9 x p9 cap_cmim w=1.6u l=1.6u $ unit
xcx10 x p9 cap_cmim w=1.6u l=1.6u $ unit
xcx11 x p9 cap_cmim w=1.6u l=1.6u $ unit
xcx12 x p9 cap_cmim w=1.6u l=1.6u $ unit
xcx13 x p9 cap_cmim w=1.6u l=1.6u $ unit
xcx14 x p9 cap_cmim w=1.6u l=1.6u $ unit
xcx15 x p9 cap_cmim w=1.6u l=1.6u $ unit
xcx16 x p8 cap_cmim w=1.6u l=1.6u $ unit
xcx17 x p8 cap_cmim w=1.6u l=1.6u $ unit
xcx18 x p8 cap_cmim w=1.6u l=1.6u $ unit
xcx19 x p8 cap_cmim w=1.6u l=1.6u $ unit
xcx20 x p8 cap_cmim w=1.6u l=1.6u $ unit
xcx21 x p8 cap_cmim w=1.6u l=1.6u $ unit
xcx22 x p8 cap_cmim w=1.6u l=1.6u $ unit
xcx23 x p8 cap_cmim w=1.6u l=1.6u $ unit
xcx24 x p7 cap_cmim w=1.6u l=1.6u $ unit
xcx25 x p7 cap_cmim w=1.6u l=1.6u $ unit
xcx26 x p7 cap_cmim w=1.6u l=1.6u $ unit
xcx27 x p7 cap_cmim w=1.6u l=1.6u $ unit
xcx28 x p6 cap_cmim w=1.6u l=1.6u $ unit
xcx29 x p6 cap_cmim w=1.6u l=1.6u $ unit
xcx30 x p5 cap_cmim w=1.6u l=1.6u $ unit
xcf x vss cap_cmim w=8.3u l=8.3u $ fixed load, sets the range of start voltages; the drawn wire on x adds 36 fF to vss, vdd and d (8 fF estimated), so 8.3 um keeps code 0 clear of the start of the ramp and the latest edge inside the window at slow
xcs x vss cap_cmim w=1.6u l=1.6u $ spare place of the coarse array, drawn as part of the fixed load

* bridge node y: fine units, c4 to c0 as 16, 8, 4, 2 and 1 units; through the bridge a unit moves x by one step
xp2 y rstn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reset
xcb y x cap_cmim w=1.66u l=1.66u $ bridge, one unit plus y's wire over 31, less the wire's coupling to x; set on the extracted layout, where 1.735 um gave 31 fine units 33.3 steps
xcy0 y p4 cap_cmim w=1.6u l=1.6u $ unit
xcy1 y p4 cap_cmim w=1.6u l=1.6u $ unit
xcy2 y p4 cap_cmim w=1.6u l=1.6u $ unit
xcy3 y p4 cap_cmim w=1.6u l=1.6u $ unit
xcy4 y p4 cap_cmim w=1.6u l=1.6u $ unit
xcy5 y p4 cap_cmim w=1.6u l=1.6u $ unit
xcy6 y p4 cap_cmim w=1.6u l=1.6u $ unit
xcy7 y p4 cap_cmim w=1.6u l=1.6u $ unit
xcy8 y p4 cap_cmim w=1.6u l=1.6u $ unit
xcy9 y p4 cap_cmim w=1.6u l=1.6u $ unit
xcy10 y p4 cap_cmim w=1.6u l=1.6u $ unit
xcy11 y p4 cap_cmim w=1.6u l=1.6u $ unit
xcy12 y p4 cap_cmim w=1.6u l=1.6u $ unit
xcy13 y p4 cap_cmim w=1.6u l=1.6u $ unit
xcy14 y p4 cap_cmim w=1.6u l=1.6u $ unit
xcy15 y p4 cap_cmim w=1.6u l=1.6u $ unit
xcy16 y p3 cap_cmim w=1.6u l=1.6u $ unit
xcy17 y p3 cap_cmim w=1.6u l=1.6u $ unit
xcy18 y p3 cap_cmim w=1.6u l=1.6u $ unit
xcy19 y p3 cap_cmim w=1.6u l=1.6u $ unit
xcy20 y p3 cap_cmim w=1.6u l=1.6u $ unit
xcy21 y p3 cap_cmim w=1.6u l=1.6u $ unit
xcy22 y p3 cap_cmim w=1.6u l=1.6u $ unit
xcy23 y p3 cap_cmim w=1.6u l=1.6u $ unit
xcy24 y p2 cap_cmim w=1.6u l=1.6u $ unit
xcy25 y p2 cap_cmim w=1.6u l=1.6u $ unit
xcy26 y p2 cap_cmim w=1.6u l=1.6u $ unit
xcy27 y p2 cap_cmim w=1.6u l=1.6u $ unit
xcy28 y p1 cap_cmim w=1.6u l=1.6u $ unit
xcy29 y p1 cap_cmim w=1.6u l=1.6u $ unit
xcy30 y p0 cap_cmim w=1.6u l=1.6u $ unit

* ramp current: into x from the rising edge until the receiver has switched, otherwise into vdd, so m1 never leaves saturation
xsx x run d vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ steer to x, also the cascode of m1
xsd vdd dump d vss sg13_lv_nmos w=12u l=0.3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ steer to vdd
xm1 d vb s vss sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ current source, always on
xrs s vss vss rppd w=1u l=6.35u $ degeneration, sets the current with rppd
xi6 go inb ry vdd vss sg13g2_nor2_1
xi14 gob go vdd vss sg13g2_inv_1
xi15 run gob vdd vss sg13g2_inv_4 $ sharp start of the ramp
xi7 dump run vdd vss sg13g2_inv_1

* bias: one-eighth replica of the current source
xrr vdd vb vss rppd w=1u l=96u $ reference current
xm4 vb vb s4 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode
xrs4 s4 vss vss rppd w=1u l=50.8u $ eight times the degeneration
xcd vb vss cap_cmim w=30u l=30u $ holds vb through the steering

* receiver: x crosses its threshold with the same slope at every code
xn5 r x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, to keep x linear
xp5 r x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, to keep x linear
xi8 rb r vdd vss sg13g2_inv_1
xi9 ry rb vdd vss sg13g2_inv_2

* bypass select
xi10 bypassb bypass vdd vss sg13g2_inv_1
xi11 sel1 ry bypassb vdd vss sg13g2_nand2_2
xi12 sel2 short bypass vdd vss sg13g2_nand2_1
xi13 out sel1 sel2 vdd vss sg13g2_nand2_2
.ends dtc

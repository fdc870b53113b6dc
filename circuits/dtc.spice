* dtc

* delay node: nand with rppd in the pull-down, so the falling edge at x follows rppd times cap_cmim
.subckt dtc_node vdd vss arm a x y
xp1 x arm vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ resets x well before the code changes
xp2 x a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds x until the edge, small to keep x light
xr1 x m vss rppd w=1u l=18u $ about 4.9 kohm, twenty times the nmos stack
xn1 m arm n vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stack wide against the resistor
xn2 n a vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stack wide against the resistor
xn3 y x vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ receiver
xp3 y x vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ receiver, threshold near mid-supply
cw1 x vss 5f $ wire over the cap array
.ends dtc_node

* fine node: one eighth of the coarse resistance, with a fixed cap that keeps its time constant near the coarse one
.subckt dtc_node_fine vdd vss arm a x y
xp1 x arm vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ reset
xp2 x a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ hold
xr1 x m vss rppd w=2u l=4u $ about 600 ohm, set so that 32 fine cells match one coarse cell
xn1 m arm n vss sg13_lv_nmos w=32u l=0.13u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u $ eight times the coarse stack
xn2 n a vss vss sg13_lv_nmos w=32u l=0.13u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u $ eight times the coarse stack
xc1 x vss cap_cmim w=16u l=16u $ fixed load, sets the time constant at code 0
xn3 y x vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ receiver, as on the coarse node
xp3 y x vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ receiver, as on the coarse node
cw1 x vss 3f $ wire
.ends dtc_node_fine

* switched loads: the bottom plate floats when off and is held at vdd when on (switch gate low)
.subckt dtc_cell vdd x off
xc1 x p cap_cmim w=2.4u l=2.4u $ one coarse step of 32 lsb
xs1 p off vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on-resistance times cap well below the node time constant
.ends dtc_cell

.subckt dtc_cell_fine vdd x off
xc1 x p cap_cmim w=1.2u l=1.2u $ one lsb on the fine node
xs1 p off vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ a quarter of the coarse switch, same time constant
.ends dtc_cell_fine

.subckt dtc vdd vss in out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 bypass

* front stages
xi1 inb in vdd vss sg13g2_inv_2
xi2 arm inb vdd vss sg13g2_inv_8 $ drives the stacks and resets of three nodes
xi3 short inb vdd vss sg13g2_inv_1 $ bypass path
cw1 arm vss 15f $ wire to three nodes

* switch drivers, low turns a load on
xd9 off9 c9 vdd vss sg13g2_inv_4
xd8 off8 c8 vdd vss sg13g2_inv_2
xd7 off7 c7 vdd vss sg13g2_inv_1
xd6 off6 c6 vdd vss sg13g2_inv_1
xd5 off5 c5 vdd vss sg13g2_inv_1
xd4 off4 c4 vdd vss sg13g2_inv_2
xd3 off3 c3 vdd vss sg13g2_inv_1
xd2 off2 c2 vdd vss sg13g2_inv_1
xd1 off1 c1 vdd vss sg13g2_inv_1
xd0 off0 c0 vdd vss sg13g2_inv_1
cw2 off9 vss 6f $ wire across node a
cw3 off8 vss 4f $ wire across node b

* fine node, c4 to c0 as 16, 8, 4, 2 and 1 cells
xn1 vdd vss arm arm xf yf dtc_node_fine
xf0 vdd xf off4 dtc_cell_fine
xf1 vdd xf off4 dtc_cell_fine
xf2 vdd xf off4 dtc_cell_fine
xf3 vdd xf off4 dtc_cell_fine
xf4 vdd xf off4 dtc_cell_fine
xf5 vdd xf off4 dtc_cell_fine
xf6 vdd xf off4 dtc_cell_fine
xf7 vdd xf off4 dtc_cell_fine
xf8 vdd xf off4 dtc_cell_fine
xf9 vdd xf off4 dtc_cell_fine
xf10 vdd xf off4 dtc_cell_fine
xf11 vdd xf off4 dtc_cell_fine
xf12 vdd xf off4 dtc_cell_fine
xf13 vdd xf off4 dtc_cell_fine
xf14 vdd xf off4 dtc_cell_fine
xf15 vdd xf off4 dtc_cell_fine
xf16 vdd xf off3 dtc_cell_fine
xf17 vdd xf off3 dtc_cell_fine
xf18 vdd xf off3 dtc_cell_fine
xf19 vdd xf off3 dtc_cell_fine
xf20 vdd xf off3 dtc_cell_fine
xf21 vdd xf off3 dtc_cell_fine
xf22 vdd xf off3 dtc_cell_fine
xf23 vdd xf off3 dtc_cell_fine
xf24 vdd xf off2 dtc_cell_fine
xf25 vdd xf off2 dtc_cell_fine
xf26 vdd xf off2 dtc_cell_fine
xf27 vdd xf off2 dtc_cell_fine
xf28 vdd xf off1 dtc_cell_fine
xf29 vdd xf off1 dtc_cell_fine
xf30 vdd xf off0 dtc_cell_fine

* coarse nodes: c9 switches all of node a, so only node b's bow shows in the transfer
xn2 vdd vss arm yf xa ya dtc_node
xa0 vdd xa off9 dtc_cell
xa1 vdd xa off9 dtc_cell
xa2 vdd xa off9 dtc_cell
xa3 vdd xa off9 dtc_cell
xa4 vdd xa off9 dtc_cell
xa5 vdd xa off9 dtc_cell
xa6 vdd xa off9 dtc_cell
xa7 vdd xa off9 dtc_cell
xa8 vdd xa off9 dtc_cell
xa9 vdd xa off9 dtc_cell
xa10 vdd xa off9 dtc_cell
xa11 vdd xa off9 dtc_cell
xa12 vdd xa off9 dtc_cell
xa13 vdd xa off9 dtc_cell
xa14 vdd xa off9 dtc_cell
xa15 vdd xa off9 dtc_cell

* node b, c8 to c5 as 8, 4, 2 and 1 cells
xn3 vdd vss arm ya xb yb dtc_node
xb0 vdd xb off8 dtc_cell
xb1 vdd xb off8 dtc_cell
xb2 vdd xb off8 dtc_cell
xb3 vdd xb off8 dtc_cell
xb4 vdd xb off8 dtc_cell
xb5 vdd xb off8 dtc_cell
xb6 vdd xb off8 dtc_cell
xb7 vdd xb off8 dtc_cell
xb8 vdd xb off7 dtc_cell
xb9 vdd xb off7 dtc_cell
xb10 vdd xb off7 dtc_cell
xb11 vdd xb off7 dtc_cell
xb12 vdd xb off6 dtc_cell
xb13 vdd xb off6 dtc_cell
xb14 vdd xb off5 dtc_cell
xb15 vdd xb vdd dtc_cell $ dummy, matches node a's parasitics

* bypass select
xi4 bypassb bypass vdd vss sg13g2_inv_1
xi5 sel1 yb bypassb vdd vss sg13g2_nand2_2
xi6 sel2 short bypass vdd vss sg13g2_nand2_1
xi7 out sel1 sel2 vdd vss sg13g2_nand2_2
.ends dtc

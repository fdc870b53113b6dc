* divider
.subckt divider vdd vss cip cin p0 p1 p2 p3 div_clk
x1 vdd vss cip cin m2p m2n p0 c1p c1n m1p m1n div23
x2 vdd vss c1p c1n m3p m3n p1 c2p c2n m2p m2n div23
x3 vdd vss c2p c2n m4p m4n p2 c3p c3n m3p m3n div23
x4 vdd vss c3p c3n vdd vss p3 c4p c4n m4p m4n div23
xout vdd vss c4p c4n m4p m4n div_clk div_out
.ends divider

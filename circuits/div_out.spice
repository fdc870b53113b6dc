* div_out
.subckt div_out vdd vss inp inn div_clk
xi1 div_clk inp vdd vss sg13g2_inv_1
.ends div_out

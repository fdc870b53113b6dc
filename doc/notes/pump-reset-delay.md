# PFD reset pulse

The first PFD fed the AND of the two flip-flop outputs, through two inverters, back to RESET_B and took up and dn straight from Q. The reset pulse came out at 390 ps typical, 280 ps fast and 550 ps slow, well above the 250 ps limit even with no added delay. The sg13g2_dfrbp_1 clears Q through four internal stages while its clock is still high, which alone takes 250 ps or more.

The flip-flops are now reset by the NAND of their outputs with no delay, and the outputs are cut instead by a delayed copy of that NAND (late_n) in a second NAND per side. The cut stays asserted until both flip-flops have cleared, so no glitch follows. A delay of inverters alone spread about 2:1 from the slow to the fast corner, which the 150 to 250 ps window cannot hold. The delay is an RC of rhigh and cap_cmim, whose negative temperature coefficient partly offsets the gates.

With the real pump as load the spread is still slightly too wide. The narrower pulse (up) is 145 to 147 ps at the fast corner, 191 to 193 ps typical and 251 to 254 ps slow. The switch drivers add to the spread, and the dn pulse, which passes two more inverters, is 10 to 30 ps wider than up. Equal driver chains on both sides would remove both effects.

# Band plan against corner spread

The ring's frequency scales as the tail current over the node capacitance and swing. The tail current comes from the bias cell, which is set by rppd, and the swing reference uses rppd too, so the frequency follows 1/(R C) of rppd and cap_cmim (each +-10% at the wcs and bcs corners). The bipolar speed and temperature add about +-12%. A design with a 13-unit lowest band spanned 1.8:1 at typical and reached only 3.19 GHz at the slow corner, against 3.6 GHz needed.

The lowest band was reduced to 4 units (band currents 4 to 11 units plus about 2.5 units of fine current), so the typical span is about 2.4:1. The price is bands about 20% wide and a gain of 1.25 to 1.43 GHz/V, against 400 to 800 MHz/V planned. Even so the fast corner starts at 3.14 GHz, above the 2.8 GHz it must reach, so this remains open.

# Pump up/down mismatch

A plain current-steering pump with 2 µm PMOS sources and 4 µm NMOS sinks, both mirrored from ib, was checked at DC with the switch drops included. The up and down currents differed by 4.9% at 0.35 V and -1.5% at 0.85 V typical, and by 3.7% and -4.3% at the slow corner. At 1.14 V there is no headroom for cascodes at either end of the 0.35 to 0.85 V range.

The dummy-branch follower now closes through the pump itself. The dummy node has only the source and sink currents on it while the switches are off, so the amplifier holds dum on out by trimming the sink gate, and the two currents are equal at the present output voltage. A PMOS input pair with its body on its source is used because its common-mode range reaches 0.85 V at 1.14 V. An NMOS pair would have left its tail without headroom at 0.35 V, and at the top of the range its drains would have sat below its sources.

The follower holds the currents within 0.5% at the typical and fast corners. At the slow corner (1.14 V, 125 C) the mismatch reaches 3.6% at 0.85 V. There the source unit is close to triode, and the amplifier's tail loses headroom, so dum sits about 10 mV above out and the source current is matched at the wrong voltage.

The first bench took the currents from the slope of the net charge between -20, 0 and +20 ps of phase error. That fails because the reset overlap itself changes with phase error near zero (see the PFD note), so the slopes gave 97 and 90 µA for a 50 µA pump. The currents are now measured with the switches driven directly by kit inverters, the up switch alone and then both switches together, over a 2.5 ns window.

# Oscillator bench convergence

Several bench failures came from the simulator rather than the circuit.

- An `.ic` on the ring outputs made the operating point fail. The ring is now started by a differential charge kick of 200 uA for 100 ps between its outputs, which leaves the common mode and the swing loop undisturbed.
- With self-heating on, the npn13G2 thermal node returned NaN during gmin stepping. Self-heating is off in ring_vco and vco_buf, as it already was in bias. The device rise is about 4 K at 1 mA.
- The bias cell's operating point failed under gmin stepping at the fast corner, and under source stepping at the slow corner. Where a stepper succeeded it still printed warnings that spice.run treats as failures. The bench raises the direct iteration limit (`itl1=1000`) and gives node guesses for the bias cell, so the operating point converges without stepping at all three corners.
- spice.run rewrites .spiceinit beside each deck, so parallel runs in one folder read a truncated file. Each run has its own folder.

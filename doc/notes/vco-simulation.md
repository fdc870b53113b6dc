# Oscillator bench convergence

Several bench failures came from the simulator rather than the circuit.

- An `.ic` on the ring outputs made the operating point fail. The ring is now started by a differential charge kick of 200 uA for 100 ps between its outputs, which leaves the common mode and the swing loop undisturbed.
- With self-heating on, the npn13G2 thermal node returned NaN during gmin stepping. Self-heating is off in ring_vco and vco_buf, as it already was in bias. The device rise is about 4 K at 1 mA.
- The bias cell's operating point failed under gmin stepping at the fast corner, and under source stepping at the slow corner. The bench raises the direct iteration limit (`itl1=1000`) and gives node guesses for the bias cell. The direct iteration still fails in almost every run, and dynamic gmin stepping then finds the operating point.
- At the fast corner 10 of 24 runs fell through dynamic and true gmin stepping to source stepping, which succeeded. One run failed anyway, because the stepper's warning landed inside one of the resistor model's vmax lines in the log, where spice.run did not recognise it as a stepping warning. With `gminfactor=2` (steps of 2 rather than 10) one run in 58 over the three corners reaches source stepping, so the failure is rarer but not gone. The lasting fix is in spice.run, which must recognise the warning anywhere in a line.
- spice.run rewrites .spiceinit beside each deck, so parallel runs in one folder read a truncated file. Each run has its own folder.

# Swing loop out of range

The replica amplifier first had a PMOS mirror of 4u/1u and its input pair at the replica voltage (about 1.2 V). The mirror needed 0.7 V, which left the input device in triode, and the output could not go below 0.75 V. The replica drop then sat 30 to 70 mV away from its reference, and in the top bands the swing grew and the frequency fell short.

The mirror is now 16u/0.5u and both inputs pass through matched NMOS followers, so vbp reaches down to about 0.4 V. A systematic offset of about 25 mV remains because the pair's drains sit at different voltages. It only scales the swing.

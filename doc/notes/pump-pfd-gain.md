# PFD gain near zero phase error

The reset overlap is widest when ref and div arrive together, 228 ps typical at zero phase error against 208 ps beyond 50 ps. The NAND that detects the second edge is slower when both of its inputs rise at once, by about 10 ps, and the cut gates add about as much again. The lagging pulse therefore narrows as the phase error grows, and the net charge rises faster than the phase error within about 50 ps of lock. The small-signal gain of the PFD and pump near lock is about 1.5 to 1.9 times Icp, while the large-signal gain is Icp.

This is not corrected. The loop and model benches should take the gain at the phase errors they work at from the gain figures of the pump bench rather than from Icp.

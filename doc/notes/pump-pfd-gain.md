# PFD gain near zero phase error

The reset overlap is widest when ref and div arrive together and narrows as the phase error grows. The NAND that detects the second edge is slower by about 10 ps when both of its inputs rise at once, and the cut gates and drivers add to the effect. The lagging pulse therefore loses width while the leading pulse gains it, and the net charge rises about twice as fast as Icp times the phase error.

| Corner | Icp (µA) | Gain at ±10 ps (µA) | Gain at ±50 ps (µA) |
|---|---|---|---|
| typ | 51.7 | 114 to 115 | 96 to 97 |
| slow | 45.9 | 108 to 112 | 94 to 104 |
| fast | 59.1 | 119 to 126 | 92 to 102 |

This is not corrected. The loop and model benches should take the phase-detector gain from these figures rather than from Icp.

# out_buf: no output at 3.6 GHz at the slow corner

The first cut worked at typical and fast but stopped toggling at the slow corner (ss, 1.14 V,
125 C) at 3.6 GHz, or toggled with a duty of 60 to 88%. Two faults were found.

- The input pair (4 um) and the tail (10 um) had too little headroom. At 0.65 V common mode the
  tail sat at 0.07 V, in triode, and at 0.85 V common mode the 3 um mirror load pulled amp down
  until the pair was near triode. The pair and the mirror are now 8 um and the tail 20 um.
- The self-biased inv_2 sits at its own trip point, where at the slow corner both devices have
  little overdrive, and its gain at 3.6 GHz was close to 1. Each further stage then shifted the
  duty. The self-biased stage and the one after it are now inv_4, and the taper has one more
  stage (inv_4, inv_8, inv_16).

With these changes the duty at the slow corner was 49.3 to 50.6% over both frequencies and the
three common modes at 300 mVppd.

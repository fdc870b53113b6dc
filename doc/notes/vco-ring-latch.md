# Ring latched instead of oscillating

The first ring netlist wired stage 3 straight back into stage 1. Each bipolar pair drives the collector on the side of its base, so a stage is non-inverting from p to p, and three such stages formed a latch that settled with 0.26 V across the buffer outputs.

Stage 1 now takes outn on its p input and outp on its n input, which gives the single inversion the ring needs.

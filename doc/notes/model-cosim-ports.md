# Model: logic outputs wider than 31 bits

## Cause

The first wrapper of the logic gave d_cosim one output vector of 58 bits. The pump code, the
sampler trim, the force select and the flags read back as ones or as copies of other bits, while
the residue and the low code bits were right. The shim that `ngspice vlnggen` compiles into the
library tests each output bit with `1 << i` on a 32-bit int, so every bit from 31 up is wrong.

## Fix

The wrapper now has three output ports (status, control and phase), each under 32 bits. vlnggen
lists ports in the order of Verilator's header, not of the source, so the model reads that order
from the generated `outputs.h` and builds the d_cosim node list from it. A port of unexpected
name or width stops the run.

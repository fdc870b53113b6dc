# dtc: a long chain of loaded stages

The first layout of the delay path was a chain of nine loaded stages (eight coarse stages of four
cells and one fine stage), each an inverter with rppd in its pull-down followed by a receiver.
Its delay at code 0 was 1.8 ns at typical. Each stage cost about 160 ps at code 0, half of it in
the receiver, which turns a slow RC edge into a fast one. At code 1023 the edge arrived after the
falling input edge had already reset the chain, so the testbench saw no output edge at all.

Each stage of that chain also returned to its idle level only when the falling edge had rippled
through it. A code change that reached a stage before the falling edge did could move the node
and send a runt pulse to the output.

The delay path now has three loaded nodes (fine, coarse a and coarse b), and every node is a
NAND of the previous node and a common arm signal. The falling input edge resets every node in
parallel within one gate delay, well before the flip-flops launch the next code, and a switch
turning on can only pull a node towards vdd, where it is already held.

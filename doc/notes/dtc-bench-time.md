# dtc: testbench over its time limit

The first testbench clocked every code bit and bypass from its own sg13g2_dfrbp_1 and split 66
edges over three transients. It took about 16 minutes of CPU per corner, over the bench's
15-minute limit in signoff on a loaded machine. Matrix loading took 85% of the run time, and the
eleven flip-flops held about three quarters of the MOS devices in the deck, while the DTC itself
held the rest.

Codes 0 and 1023 set every bit alike, so one flip-flop now launches them on all ten bits through
sg13g2_or2_1 gates, and the other codes come from PWL sources into the same gates. That halved
the time per edge. Taking the other flip-flops away also sped up the launch inverter, whose
output couples back into in, and moved every delay by 2.8 ps. A 30 fF capacitor on the clock
line, which stands in for the clock pins of the removed flip-flops, brought the delays back
within 0.3 ps of the first testbench.

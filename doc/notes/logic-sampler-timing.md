# dtc_cal: trim paths that started on the rising edge

The sampler's output is valid from one DTC edge to the next, so dtc_cal takes it on the rising
edge of div_clk, after the sample is resolved and before the next DTC edge. The first version used
that flop directly in the sign-LMS update, whose add, clamp and limit compare then had only the
high time of div_clk (2.5 ns at the shortest) before the falling edge. A timing run of the mapped
netlist at the slow Liberty corner showed that path 5 ns short.

The sample is now taken again on the falling edge and the residue pipeline is one stage longer,
so every trim path runs from falling edge to falling edge. The step r - rbar is registered a cycle
ahead of the update for the same reason, and 1 - r is registered in the modulator so that the code
multiply starts from a flop. The engine's multiply and the serial divider split their adds into two
halves over two cycles.

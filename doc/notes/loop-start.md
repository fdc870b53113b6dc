# Loop bench: starting the runs

Four faults of the loop bench's start were found in its first runs at typical.

- The operating point left the PFD's dn flip-flop set, because div_dtc starts high and the
  flip-flop's master resolved to one. The pump sank current for the whole first reference period
  and pulled vctrl from 0.68 V to 0.19 V. Both PFD flip-flops are now cleared by initial
  conditions on their master and slave nodes.
- The transistor run held rst_n high from the start, so Icarus never reset the logic, p stayed
  unknown and the divider divided by 16. rst_n is now low for the first 0.5 ns, before div_clk
  first falls.
- Initial conditions on the ring's outputs, and decks with four bias cells, made the operating
  point fail. Each tuning point has its own deck, and a 100 ps differential charge kick starts
  the ring from its balanced operating point, long before the first counted cycle.
- The pump's sign was first judged against the mean phase error. The pump's own zero-charge point
  lies about 1.6 ps from that mean at typical, so cycles between the two read as wrong. The lock
  point is now where a line through the settled cycles' charge crosses zero.

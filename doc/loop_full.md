# Full transistor settling run

`make loop-full` runs the whole synthesizer on transistors at the typical corner for 200
reference cycles, from the preset vctrl with the divided edge 100 ps late, and prints the same
figures as the loop bench. It reuses the header and cell netlist of the loop bench's last typical
run.

It has not been run to the end. The ten transistor cycles of the loop bench at typical took 798 s
of CPU for about 17 simulated reference periods, including the two start passes, so 46 s a period.
200 periods would take about 2.6 hours, far over the 30 minutes a corner that CI allows, so CI
uses the two-run form of the loop bench. This estimate is from the CPU time of the ten-cycle run,
not from a full run.

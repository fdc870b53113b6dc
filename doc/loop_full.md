# Full transistor settling run

`make loop-full` runs the whole synthesizer on transistors at the typical corner for as many
reference cycles as the loop bench's settling run (96), from the preset vctrl with the divided
edge 100 ps late, and prints the same figures as the loop bench. It reuses the header and cell
netlist of the loop bench's last typical run.

It has not been run to the end. The ten transistor cycles of the loop bench at typical took
1302 s of CPU for about 12.7 simulated reference periods, including the probe pass, so about
100 s a period with the present blocks. 96 periods would take about 2.7 hours, far over the
30 minutes a corner that CI allows, so CI uses the two-run form of the loop bench. This
estimate is from the CPU time of the ten-cycle run, not from a full run.

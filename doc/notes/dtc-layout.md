# dtc: layout

`layout/dtc.py` draws the DTC with the kit's PCells and standard cells and writes
`build/gds/dtc.gds` (`make layout`). `layout/render.py` draws `doc/plots/dtc_layout.png` from it.

## Floorplan

The capacitor array is a grid of 1.6 um cap_cmim units at a 4 um pitch. The 31 coarse units of x
fill the lower four rows and the 31 fine units of y the upper four, each half in a
common-centroid map: every bit is placed in pairs turned by 180 degrees about the centre of its
half, and takes its share of the places at the row ends and in the outer rows. A ring of dummy
units surrounds the array and one row of the same dummies lies between the halves. Every dummy
has both plates on vss, and LVS drops them as shorted devices.

| Place | Drawn as |
|---|---|
| Top plates | one TopMetal1 strap for each row, joined on TopMetal2: x on the left, y on the right |
| Bottom plates | one Via4 and Via3 stack under each unit onto its plate line, Metal3 along the row |
| Plate lines | under a Metal4 vss plane that is open only around each unit's own via, then down to the drivers on Metal2 |
| Spare coarse place | bottom plate on vss, listed in the netlist as xcs, part of the fixed load |
| Spare fine place | both plates on y, a shorted dummy |
| xcf | under the x bus on the left, its bottom plate on vss |
| xcb | beside the dummy row on the right; x reaches it on Metal3 between two vss lines, under the plane |
| xcd | below the standard-cell rows, its top plate reached through a TopMetal1 tab |

The plate drivers take the two rows of standard cells nearest to the array, the input, reset window
and output logic the two rows below. Every connection between cells runs on a Metal3 track in
the channel between rows, with Metal2 down to the pins. The code inputs c0 to c9 are labelled on
their gate pins, so no code line comes near x. The current source xm1 and its replica xm4 stand
side by side, and the steering pair, the reset of x and the receiver are grouped under the x bus.
vdd and vss reach the rows through 2 um Metal1 straps at either end.

The block is 78.3 um by 113.3 um (8876 um2).

## Failures met and mended

**x and y straps side by side.** With x and y rows interleaved, the TopMetal1 straps of
neighbouring rows coupled x to y by 11.7 fF, almost three times the bridge capacitor. The halves
are now separate, with the dummy row between them, and x to y is 0.28 fF.

**Plate lines seen from the straps.** On Metal4 between the units, each plate line coupled to x by
0.2 to 0.4 fF whatever the size of its group, which weighted the small bits too heavily. The lines
moved to Metal3 under a vss plane of Metal4.

**x wire to the bridge.** A TopMetal2 wire from the x bus over the top of the array to the bridge
coupled x to y by 0.84 fF. The bridge now sits beside the dummy row, x reaches it on Metal3 under
the plane, and two vss lines keep that wire from the plate lines of the rows on either side, which
had coupled it to p0 and p9 by 0.6 fF.

**Spare unit on x.** The spare coarse place had both plates on x, and its bottom plate coupled the
bottom plates of its neighbours to x. Its bottom plate is now on vss, as one more unit of the fixed
load (xcs).

**Taps read as a pnp.** The buried layer of an ntap1 that overlapped the p+ diffusion of xp5 and
xp2 was extracted as pnpMPA. The taps now keep their buried layer clear of the diffusion.

**Bridge.** The bridge is one unit plus the capacitance of y's wire over 31. Magic gives y about
19 fF to vss and 1 fF to vdd, far above the 3 fF estimate, and x to y adds 0.28 fF in parallel
with the bridge. Sized from those figures, xcb was 1.735 um on a side, and the DTC bench at
typical then measured 33.3 steps for the 31 fine units. xcb is now 1.66 um on a side, which the
same measurement puts at 30.3 steps against 31.8 for a coarse unit.

**Latest edge at slow.** With the first complete layout the latest edge at slow came 0.158 ns
before the falling edge of div_clk (0.509 ns on the schematic): d0 was 1.406 ns and the span
1342.4 ps. x carried 36 fF of wire to vss, vdd and d where 8 fF had been estimated, which raised
the start voltage of code 0, and run and dump (4.6 fF) and inb and short (3.0 fF), which switch
against each other, lay on neighbouring tracks. With free tracks between those pairs and the fixed
load cut to 7.715 um on a side, the margin was 0.338 ns, but code 0 then crossed while the ramp
current was still rising and came 21 ps early (24.8 ps INL). The receiver's first inverter now
stands beside the receiver, which takes r from 4.7 fF to 1.9 fF, and the fixed load is 8.3 um on
a side. The DTC bench at slow then gives a margin of 0.350 ns, d0 1.212 ns, span 1345.0 ps and
INL 0.89 ps on the extracted layout (`signoff sim signoff/gaitsynth_dtc.toml dtc --corner slow`,
commit 38b455c).

**Receiver output beside run and dump.** r ran on the channel track next to dump, with run one
track further, and the two coupled to it by 2.7 fF. dump falls at the start of the ramp and
kicks r below ground, where only the small receiver nmos holds it, and the codes that cross early
came late: the deviation from the line fell to -5.5 ps by code 160 and recovered slowly to full
scale (6.0 ps INL at typical). r then moved to a track of its own in the next channel, whose
only neighbour is enb, which is still during the ramp, and the INL at typical was 1.17 ps. That
track now carries rb, since r itself is short.

# vco_buf swing into its loads

vco_buf drives the first divider cell and out_buf. With 500 ohm collector loads and 12 um source followers it gave 240 mVppd at the slow corner and 3.6 GHz into the first cell's clock pairs (with the second cell as their load) and out_buf, against the 300 mVppd that the divider needs. The followers run at 175 uA into about 70 fF a side, so the output edges are slew limited at these frequencies.

Collector loads of about 700 ohm (rppd 2 um by 5 um) and followers of 16 um, with the tail and follower currents unchanged, were tried. They are not in the netlist, because the loop bench has not run with them and the divider, which is what the swing is for, does not yet divide at slow. The swing at 3.6 GHz into the chain and out_buf with them, as `vco_buf_mvppd` of the divider bench (`signoff sim signoff/gaitsynth.toml div` on a copy with the 700 ohm loads, schematic):

| Corner | Swing | Output common mode |
|---|---|---|
| slow | 325 mVppd | 0.66 V |
| typ | 410 mVppd | 0.73 V |
| fast | 486 mVppd | 0.81 V |

The common modes are from hand runs of the same front end. The lowest collector level at slow is about 1.04 V with bases up to 1.40 V.

## Common mode and the first cell

The present first divider cell counts right only inside a narrow window of clock common mode. In hand runs of the chain at fast with a sine source and p = 1 it counts 17 up to 0.80 V and 16 (no swallow) from 0.81 V, and vco_buf sits at 0.81 V there with either load, so the divider bench counts every odd modulus one short at fast. Loads of about 830 ohm lowered the common mode to 0.79 V at fast and 0.71 V at typical and gave 366 mVppd at slow; the bench then counted right at fast (0 of 16 wrong, 538 mVppd) but counted every odd modulus one more at typical (8 of 16 wrong), the failure of the note on the extra count at ff_wcs. The 700 ohm loads move the common mode at fast by only 4 mV from the buffer in the netlist, with which the loop bench last counted right, and the narrow window is the cell's fault, to be removed with the cell. They go into the netlist with a divider that divides at slow, once the loop bench has run on both.

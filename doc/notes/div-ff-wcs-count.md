# Extra count at ff_wcs

At ff_wcs (ff, 1.26 V, -40 C, wcs passives) the divider bench counted one more on every odd modulus. The cause was looked for in hand runs of the unchanged chain with a static program and a 300 mVppd, 4.2 GHz sine source in place of vco_buf (schematic). The p launch path is not involved: with p held at 1 the chain counts 18 in every cycle after start-up, so the first cell swallows two input cycles instead of one.

## Cause

Every latch of a cell compares its single-ended inputs with vref, which is taken from the middle of the swallow latch's swing (sp and sn, 0.60 to 1.20 V at this corner, so vref sits at 0.90 to 0.92 V). The q latch of the first cell does not reach its static levels at 4.2 GHz and swings between about 0.58 and 1.03 V, so the middle of q lies well below vref. In the cycle after the swallow, q rose to only 0.955 to 0.977 V, 40 to 60 mV above vref. The p1 latch, which must go low while q is high, stayed at +0.14 V and then +0.01 V differential through the whole transparent phase, so q stayed high for a second input cycle and the cell divided by 3 twice.

The swallow path itself works: mo and s rise once per output cycle as they should, and the swallow timing at fast and cold is not the cause.

## Changes tried

| vref taken from | ff_wcs, p = 1 / 15 | fast, p = 1 / 15 | typ, p = 1 / 15 |
|---|---|---|---|
| middle of s (as built) | 18 / 32 | 17 / 31 | 17 / 31 |
| middle of q | 16 / 30 | 16 / 30 | 16 / 24 |
| s and q, equal weight | 16 / 30 | 17 / 31 | 16 / 26 |
| s and q, three to one | 18 / 32 | 17 / 31 | 16 / 26 |

Moving vref towards the middle of q mends the p1 latch at ff_wcs, but the first cell's swallow then fails at typical, because mo and s need vref close to their own swing. No single reference serves both signals of the cell over the corners, so the miscount was not mended in this cell. A latch whose inputs do not depend on a shared single-ended reference is needed; the attempts with a latch of one level fewer are in the divider's attempt record.

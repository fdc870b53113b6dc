# Clock level between divider cells

Each cell passes its clock to the next through a resistive divider with a speed-up capacitor, which moves the output down from about 0.9 V to the clock input range (about 0.63 V into cells 2 to 4). Two attempts to save current at this point failed.

A lower division ratio (0.68 instead of 0.73, common mode near 0.58 V) cut the chain current by about 0.4 mA through the resistor tails of cells 2 to 4, but those cells lost their swallow for some programs (p = 15 counted 18 and p = 1 counted 16). Doubling the divider resistors at the same ratio saved almost nothing, moved the q levels away from vref and made p = 15 count 30.

The 10 k and 27 k divider with a 220 fF capacitor was kept. The capacitor has to be large against the next cell's clock gates (about 70 fF), otherwise the next cell sees under 0.2 V a side and its latches leak through the hold phase.

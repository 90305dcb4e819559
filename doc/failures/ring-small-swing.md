# Ring faster at vctrl 0.5 V than at 0.85 V at ff

With the fixed part of the starving current cut to about 6 uA, the ff corner gave a higher frequency at vctrl 0.5 V than at 0.85 V in bands 0 to 10 (band 5 ran at 2.14 GHz at 0.5 V and 1.58 GHz at 0.85 V). The ring node then swung only from 0.68 to 1.07 V. At such a low starving current the ring leaves the current-starved regime and oscillates with a small swing around mid-supply, faster than the full-swing mode. The overlap figure went to -119 %, and a loop would see a gain of the wrong sign.

The fix restores the fixed part to 10 uA, which keeps the starving current high enough at 0.5 V, and meets the vctrl share by a smaller degeneration resistor (ring-vctrl-share.md). The full ff run then rises monotonically with vctrl in every band, and band 5 at 0.5 V swings from 0.25 to 1.44 V at 1.22 GHz.

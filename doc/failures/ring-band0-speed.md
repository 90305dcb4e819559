# Ring band 0 too slow, then too fast

The first schematic (switching pair nfet W=1 and pfet W=2, starving mirrors at four times the bias branch, degeneration of 16 um of res_high_po_0p35) ran band 0 at only 1.47 GHz at vctrl 1.2 V at tt, so it could not meet 1.6 GHz at ss. The band 0 to band 15 ratio was 5.2 because the bare node load was smaller than the bank assumed. The starving current and the series resistance of the starving devices at high current limited the speed, not the load. The fix doubled the switching pair (nfet W=2, pfet W=4), raised the starving mirrors to eight times, and trimmed the MIM unit to 1.1 by 1.1 um.

With the later bias changes that ring overshot. Band 0 at 1.2 V ran at 2.88 GHz at tt, 2.23 GHz at ss and 3.78 GHz at ff, and the divider miscounted there at every corner (divider-speed.md). Lowering the starving current did not slow band 0 enough (ring-starving-trim.md). The fix adds a fixed MIM load of one unit (1.1 by 1.1 um) from each stage node to vssa. Band 0 at 1.2 V then runs at 1.84 GHz at ss, 2.46 GHz at tt and 3.34 GHz at ff (ring bench, schematic with wire loads), and band 15 at 0.5 V at 0.30, 0.32 and 0.37 GHz.

The fixed unit was given back once the ring was drawn, because the extracted ring was too slow for band 0's reach at
ss (ring-extracted-speed.md). The extracted ring with no fixed unit runs band 0 at 1.2 V at 1.81, 1.40 and 2.39 GHz
at tt, ss and ff, well below the schematic's speed, and the divider bench meets every row up to that band.

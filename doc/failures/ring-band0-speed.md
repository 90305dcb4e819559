# Ring band 0 too slow on the first sizing

The first schematic (switching pair nfet W=1 and pfet W=2, starving mirrors at four times the bias branch, degeneration of 16 um of res_high_po_0p35) ran band 0 at only 1.47 GHz at vctrl 1.2 V at tt, so it could not meet 1.6 GHz at ss. The band 0 to band 15 ratio was 5.2 because the bare node load was smaller than the bank assumed.

The starving current and the series resistance of the starving devices at high current limited the speed, not the load. The fix doubled the switching pair (nfet W=2, pfet W=4), raised the starving mirrors to eight times, and trimmed the MIM unit to 1.1 by 1.1 um. With the later bias changes, band 0 at 1.2 V runs at 2.23 GHz at ss in the full ring bench on the schematic with wire loads.

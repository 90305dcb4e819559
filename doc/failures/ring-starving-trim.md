# Ring band 0 barely slowed by a lower starving current

To bring band 0 at vctrl 1.2 V from 2.23 GHz down to about 1.8 GHz at ss, the starving mirrors were first cut from eight to 6.4 and then 5.7 times the bias branch (nbias and pbias diodes widened by 1.25 and 1.4). Band 0 at 1.2 V fell only from 2.24 to 2.18 and 2.15 GHz at ss, and band 0 at 0.5 V from 1.64 to 1.57 and 1.55 GHz (short runs of the ring alone with outbuf and retime as loads). At the top of band 0 the wide starving devices sit in the linear region and the switching pair sets the edge rate, so the starving current would have to fall by far more than half, which would also slow band 15 and bring back the small-swing mode of ring-small-swing.md.

The fix keeps the eightfold mirrors and adds a fixed load of one MIM unit on each stage node (ring-band0-speed.md). In the same short runs a fixed MIM of 1.0, 1.3 and 1.6 um square gave band 0 at 1.2 V of 1.89, 1.74 and 1.59 GHz at ss.

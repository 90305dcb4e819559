# Slowest band above 0.6 GHz at ff and 125 C

With the ring fed from the bias cell, the ring bench meets range_low at tt, ss and ff (0.319, 0.310 and 0.358 GHz
for band 15 at vctrl 0.5 V), but at the crossing of the ff corner with 125 C (1.89 V) band 15 at 0.5 V runs at
0.621 GHz against at most 0.6 GHz. The other rows hold there: band 0 at 1.2 V runs at 3.16 GHz and the overlap is
110 %. At the other crossing, ss with -40 C (1.71 V), the rows hold with 0.164 GHz, 1.82 GHz and 414 %. These are
`signoff sim signoff/delmash.toml ring --at temp=...` runs on the schematic.

The cause is the fixed part of the starving current, which is all that runs the ring at vctrl 0.5 V. The bias
cell's ring sink rises to about 14 uA at ff and 125 C (bias-sink-spread.md). A run of band 15 at 0.5 V at that
crossing gives 0.502 GHz with the ideal 10 uA source and 0.621 GHz with the bias cell.

This case is not mended yet, and no circuit was changed. A fixed part that does not grow with temperature, or a
bank that reaches lower, are the candidates, and each must be rechecked against the small-swing mode of
ring-small-swing.md, which appeared near 6 uA, and against band 0 at 1.1 V at ss.

On the extracted ring (layout/ring.tcl) the same crossing meets range_low: band 15 at vctrl 0.5 V runs at 0.556 GHz,
band 0 at 1.2 V at 2.25 GHz and the overlap is 481 % (`signoff sim signoff/delmash.toml ring --corner ff --at
temp=125`). The extracted wiring slows every band, and with it band 15 falls below 0.6 GHz even with the bias
cell's larger sink there. The margin is 7 %, and no circuit was changed for it.

# Ring bank switch off-capacitance over 10 % of band 0

With bank switches of W=0.42, 0.42, 0.84 and 1.68 um, the bank with every switch off adds 2.9 fF to each stage node at tt (2.5 fF at ff, 3.3 fF at ss), from a 1 GHz AC run of the bank alone. Band 0's load, from a straight-line fit of 1/f against the code at vctrl 0.85 V, is about 16 to 20 fF, so the off-capacitance is 13 to 18 % of it against the 10 % aimed for.

The junction of the larger switches dominates. With every switch at W=0.42 um the off-capacitance falls to 1.5 fF (about 8 %) and the fully on bank reads 39.2 fF instead of 41.2 fF at 1 GHz, because the narrow bit 2 and bit 3 switches add series resistance. That change has not been made or run in the ring bench yet.

The fixed load added later (ring-band0-speed.md) raises band 0's load to about 7 to 8.3 bank units from the same kind of fit (ring bench at ss and ff), so the off-capacitance is now an estimated 12 to 15 % of it. That is still above the 10 % aimed for.

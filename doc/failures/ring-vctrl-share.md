# Ring vctrl share of the starving current under 70 %

With the fixed part mirrored 1 to 1 from iring (10 uA) and 12 um of res_high_po_0p35 as the V-to-I degeneration, the vctrl part at vctrl 0.85 V was only 13 to 17 uA. Its share of the starving current was 57 % at ss, 60 % at tt and 63 % at ff, against the 70 % that the trim points need.

Halving the fixed part instead (5.5 to 6.2 uA) met the share but made the ring fall into a small-swing mode at vctrl 0.5 V, described in ring-small-swing.md. The fix keeps the 10 uA fixed part and shortens the degeneration to 3.5 um, so the vctrl part carries more current. The share at 0.85 V is then 72.1 % at ss, 74.2 % at tt and 76.7 % at ff, from an operating point of the ring schematic alone.

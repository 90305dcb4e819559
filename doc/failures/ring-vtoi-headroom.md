# Ring gain flat above vctrl 0.85 V at ss

At ss the frequency rose 44 % from vctrl 0.5 to 0.85 V but only 11 % from 0.85 to 1.2 V, and the overlap of bands 0 and 1 fell to 36 %. At 1.2 V the standard pfet diode that carries the vctrl current needed 1.11 V of source-gate voltage at 125 C, which left the V-to-I nfet with 0.2 V across it, so it entered the linear region and the current stopped growing.

The fix makes the diode and its mirror pfet_01v8_lvt (W=8, L=1). The overlap of bands 0 and 1 at ss rose from 36 % to about 76 % in a reduced run of bands 0, 1, 5 and 15, before the later change of the degeneration resistor.

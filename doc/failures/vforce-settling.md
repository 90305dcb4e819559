# vforce settling missed 32 reference cycles at ss

A ladder of 36 units of 167 ohm (about 300 uA, Thevenin 1.5 kOhm at the middle taps) with 24 um transmission gates onto C1 settled vctrl to 1 mV of the tap in 256 ns at tt but 325 to 335 ns at ss, over the 320 ns allowed. A 200 uA ladder (Thevenin 2.25 kOhm) is slower still. At ss the ladder and R1's resistor kind are both about 20 % high and C1 is 12 % high, so the time constant of C1 through the tap grows by about 1.3.

Sizing the C1 gates for each tap (large nfets on the low taps, large pfets on the high taps) made it worse, 273 ns at tt. At the start of a 0.6 V step the gate must pass about 600 uA into C1, and the pfet alone at the 1.15 V tap cannot.

The ladder now has units of 125 ohm (res_high_po_5p73, L=1 um), about 380 uA at tt and a Thevenin of at most 1.1 kOhm, and every C1 gate keeps both a 32 um nfet pair and a pfet of at least 24 um. The ladder is off in lock, so the extra current costs nothing there.

At ss and -40 C the 0.95 V and 1.15 V steps still took 808 ns and 747 ns, because near 1 V both devices of a standard gate sit close to threshold with body effect. The C1 nfet pairs are now nfet_01v8_lvt, and the C1 pfets of the 0.95 V and 1.15 V taps are pfet_01v8_lvt (W=48, L=0.35). In the vforce bench the worst step then settles in 175 ns at tt, 230 ns at ss, 130 ns at ff and 272 ns at ss and -40 C.

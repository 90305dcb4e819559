# vforce leakage at ff and 125 C

The vforce bench at the ff corner with the temperature raised to 125 C (1.89 V) reads 3.3 nA onto vctrl and 35 nA onto vc1 with the ladder off, against 1 nA. The bench holds vctrl and vc1 at 0.35 V and at vdda minus 0.35 V. At the upper point every gate pfet sees a vgs of only +0.35 V, and at L=0.15 um (and the lvt pfets at L=0.35 um) that is not enough at fast and hot. At the three signoff corners the leakage is at most 0.15 nA onto vctrl and 0.70 nA onto vc1.

This case is not mended yet. Longer pfets on the vctrl gates, a leakage check over the range that vctrl really holds in lock, or a series pfet pair on C1 are the candidates, and each must be rechecked against the settling at ss and -40 C.

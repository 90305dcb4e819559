# vforce leakage onto vc1 at 125 C

With the ladder off it floats to vssa, so every gate nfet has vgs 0 and leaks from vc1 or vctrl into the tap. With 24 um nfets on C1 the leakage onto vc1 was 1.8 nA at ss (125 C, vc1 at 1.36 V). vctrl, with 6 um gates, stayed under 0.2 nA.

Letting the ladder float to vdda instead gives the pfets vgs 0. At L=0.15 um they leak far more, and at L=0.35 um the pfet sits near threshold at the 1.15 V tap, so the step to 1.15 V took 317 ns at tt.

The C1 nfet is now a series pair whose middle is pulled to vdda when the gate is off. The nfet on the vc1 side then has a negative vgs, and the pair's own leakage runs from vdda into the ladder. The remaining leakage is mostly junction leakage of the drains on vc1, which face vc1 with an even finger count to halve that area. In the vforce bench at ss this gave 0.49 nA onto vc1 and 0.15 nA onto vctrl, and 0.70 nA onto vc1 once the lvt pfets of the high taps were added for the cold case.

The vctrl gates now sit behind the same pair middles, and only the 1.15 V tap keeps pfets (vforce-leakage-hot.md).
With the wider pairs for C1 doubled, the vforce bench on commit 1c36202 reads 1.16 nA onto vc1 and 0.081 nA onto
vctrl at ss and 125 C (schematic).

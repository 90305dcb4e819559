# vforce settling missed 32 reference cycles at ss

A ladder of 36 units of 167 ohm (about 300 uA, Thevenin 1.5 kOhm at the middle taps) with 24 um transmission gates onto C1 settled vctrl to 1 mV of the tap in 256 ns at tt but 325 to 335 ns at ss, over the 320 ns allowed. A 200 uA ladder (Thevenin 2.25 kOhm) is slower still. At ss the ladder and R1's resistor kind are both about 20 % high and C1 is 12 % high, so the time constant of C1 through the tap grows by about 1.3.

Sizing the C1 gates for each tap (large nfets on the low taps, large pfets on the high taps) made it worse, 273 ns at tt. At the start of a 0.6 V step the gate must pass about 600 uA into C1, and the pfet alone at the 1.15 V tap cannot.

The ladder now has units of 125 ohm (res_high_po_5p73, L=1 um), about 380 uA at tt and a Thevenin of at most 1.1 kOhm, and every C1 gate keeps both a 32 um nfet pair and a pfet of at least 24 um. The ladder is off in lock, so the extra current costs nothing there.

At ss and -40 C the 0.95 V and 1.15 V steps still took 808 ns and 747 ns, because near 1 V both devices of a standard gate sit close to threshold with body effect. The C1 nfet pairs are now nfet_01v8_lvt, and the C1 pfets of the 0.95 V and 1.15 V taps are pfet_01v8_lvt (W=48, L=0.35). In the vforce bench the worst step then settles in 175 ns at tt, 230 ns at ss, 130 ns at ff and 272 ns at ss and -40 C.

## C1 doubled

With C1 doubled to 40 pF and R1 halved (commit 4759a58) the same design missed both rows in the vforce bench
(schematic): settle_ns 341, 451 and 253 at tt, ss and ff, 482 at ss, -40 C, 1.71 V and 267 at ff, 125 C, 1.71 V, with
error_mv 1.48, 6.18, 0.18, 8.08 and 0.29. The time constant is the ladder's Thevenin resistance and the C1 gate
against C1, and the ladder is about three quarters of it.

The forcing path now has half the resistance:

- Every ladder unit is two 125 ohm stripes in parallel (62.5 ohm, about 770 uA at tt, 940 uA at ff and -40 C). The
  sky130 resistor's mult does not parallel the model, so the stripes are separate instances. The ladder switch
  doubles to W=160 to stay near 1 % of the ladder.
- The C1 pairs double to W=64 at the 0.55, 0.75 and 0.85 V taps and to W=128 at the 0.95 V tap, whose pfet is gone
  (vforce-leakage-hot.md). The 1.15 V tap keeps a W=32 pair for the start of a step and a pfet_01v8_lvt of W=96,
  L=0.6 um, 0.25 kOhm at ss and -40 C.
- The vctrl gate is an lvt nfet of W=4 from each pair's middle, and a pfet_01v8_lvt of W=10, L=0.6 um at 1.15 V.

The vforce bench on commit 37bb7a0 (schematic):

| Point | settle_ns | error_mv | tap_kohm | tap_c1_kohm |
|---|---|---|---|---|
| tt, 27 C, 1.80 V | 187.3 | 0.012 | 1.61 | 0.55 |
| ss, 125 C, 1.71 V | 252.5 | 0.188 | 2.79 | 0.69 |
| ff, -40 C, 1.89 V | 135.9 | 0.0001 | 1.11 | 0.42 |
| ss, -40 C, 1.71 V | 261.4 | 0.232 | 7.85 | 0.91 |
| ff, 125 C, 1.71 V | 149.2 | 0.0013 | 1.41 | 0.50 |

The step to 1.15 V is now the slowest at every point, since its ladder Thevenin resistance is close to the largest
and its pfet carries the end of the step alone. The ladder runs only while the sequencer forces vctrl, so its doubled
current does not reach the power in lock. The wider gates release about twice the charge onto C1 when the forcing
ends (vforce-release.md).

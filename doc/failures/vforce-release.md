# vforce release shifts vctrl

When the sequencer ends the forcing, the gates of the selected tap turn off and their channel and overlap charge
leaves onto C1 and vctrl. The vforce bench releases each of its five copies 1.25 us after the step, with the filter
alone on vctrl, and prints the shift of vctrl 500 ns later (release1 to release5, and release_mv, the largest).

## What was seen

The first sizing of the halved forcing path (a pfet_01v8_lvt of W=160, L=1 um onto C1 at the 1.15 V tap, ladder and
gates released together) moved vctrl by -43 mV at tt and -66 mV at ff, 125 C, 1.71 V when the 1.15 V tap let go, in a
short deck of the five taps released into the filter (schematic). The ladder fell towards vssa within a few ns,
while the pfet's gate, 160 um2 pulled up by a W=1 nand device, took longer to rise, so C1 discharged into the falling
tap.

## Fix

The enable complement's pull-up is now weak (W=1, L=4 um), so the ladder switch lets go 30 to 55 ns after the gates,
which turn off within 2 ns. The C1 pfet of the 1.15 V tap is W=96, L=0.6 um, a third of the gate area, at the same
resistance, and the vctrl pfet W=10, L=0.6 um.

| release_mv, vforce bench (schematic) | tt | ss | ff | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| Commit 4759a58 | 1.32 | 1.03 | 2.14 | 1.03 | 1.74 |
| Commit 37bb7a0 | 3.22 | 3.01 | 4.04 | 2.07 | 5.67 |

The shift is now about twice that of the smaller gates before, as their width is. It is negative for the nfet taps
(-1.0 to -3.8 mV) and positive for the 1.15 V tap (+0.8 to +5.7 mV), whose pfet releases holes. At a gain of 1.5 GHz
per volt, 5.7 mV is about 9 MHz, which the loop must pull in after the detector turns on. The model bench takes the
forcing source as a Thevenin source and does not see this shift; the transistor loop and top benches do.

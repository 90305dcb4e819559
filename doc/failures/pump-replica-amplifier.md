# Replica amplifier offset and stability

A single-stage follower made of two five-transistor amplifiers (NMOS and PMOS pairs, outputs tied at the dump node)
held the dump node only to 8.6 to 10.8 mV of vctrl at the ends of 0.35 V to vdd - 0.35 V (schematic, DC run, all
three corners). Its gain was near 100, so the offset followed the distance between the output and the mirror
diodes, and at the top end the NMOS pair ran out of headroom (23 mV at ss with longer loads).

The fix is a two-stage amplifier. Both pairs feed one symmetric first stage: the NMOS pair through two low-Vt PMOS
mirrors and the PMOS pair directly, all into a shared NMOS sink diode and its mirror. Every mirror output sits near
the sink diode's voltage, so the systematic errors cancel, and an NMOS common-source stage with a 20 uA load drives
the dump node. The systematic offset is now under 0.7 mV at every corner and the worst of 16 mismatch samples at ss
is 3.1 mV (schematic, scratch DC run).

The first two-stage version oscillated after a 10 mV step on vctrl (about 0 degrees of margin). The output device
had a large gate, the sink diode and mirrors were 8 x 8 um, and the Miller zero sat in the right half plane. A small
output device (W 8, L 0.5), smaller mirrors (W 8, L 4), a 1.15 pF Miller capacitor and a 20 square res_high_po
nulling resistor (about 18 kOhm) give at most 27 % overshoot at 1.3 V and none at 0.35 V at tt, ss and ff
(schematic, scratch step run).

## Step checks over the whole range

The first step checks stopped at 1.3 V, and the amplifier's loop had 52 degrees of margin at ff near 1.54 V. The
step is now run at 0.35 V, 0.85 V and vdd - 0.35 V at every corner by benches/pump_amp.sp: vctrl steps 10 mV up and
back with the pump idle, and the bench prints the worst overshoot and the settling to 1 % of the step. With the
smaller input pairs of doc/failures/filter-c2-amplifier-load.md (schematic, no mismatch):

| Corner | Overshoot at 0.35, 0.85, vdd - 0.35 V (%) | Settling to 1 % at 0.35, 0.85, vdd - 0.35 V (ns) |
|---|---|---|
| tt | 0.0, 0.0, 1.7 | 108, 67, 69 |
| ss | 0.0, 0.0, 0.0 | 129, 90, 100 |
| ff | 0.0, 0.0, 8.1 | 85, 47, 55 |

The first pairs (W 32, L 4) overshot by 16 % at tt and 25 % at ff at vdd - 0.35 V in the same step (scratch run).
The smaller pairs most likely help by putting less capacitance on the first stage's nodes. Settling is slowest at
the low end, where the NMOS pair is nearly off. In lock vctrl moves far more slowly than these steps.

The output stage now runs at 40 uA with the output device at W 6.5, which removes most of the systematic offset at
125 C (pump-dump-offset-hot.md). The step overshoot is then 0.0, 0.0 and 5.1 % at tt, ss and ff, and the settling
to 1 % takes 113, 134 and 89 ns (pump_amp bench on commit 05579bf, schematic).

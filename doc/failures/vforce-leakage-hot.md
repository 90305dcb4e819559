# vforce leakage at ff and 125 C

The vforce bench at the fast and hot crossing (`signoff sim signoff/delmash.toml vforce --corner ff --at temp=125
--at vdd=1.71`, schematic, commit 4759a58) reads 2.36 nA onto vctrl and 27.0 nA onto vc1 with the ladder off, against
1 nA. At 1.89 V the same design read 3.3 nA and 35 nA. The bench holds vctrl and vc1 at 0.35 V and at vdd - 0.35 V
and takes the larger current. At the three signoff corners the leakage was at most 0.15 nA onto vctrl and 0.70 nA
onto vc1.

## Cause

Both ends of the range leak through the gates for different reasons. The vctrl nfets (nfet_01v8, L=0.15 um) sat
with vgs = 0 between vctrl and the tap, which floats near vssa, and leaked about 0.12 nA/um at 1.36 V. At the upper
point every gate pfet sees its gate only 0.35 V above vctrl, which does not turn off an L=0.15 um pfet at ff and
125 C (0.1 nA/um) or the lvt pfets at L=0.35 um on C1 (0.2 to 0.3 nA/um). The C1 pfets (24 um on three taps, 48 um
lvt on two) made almost all of the 27 nA onto vc1.

## Fix

The gates were rebuilt when their resistance was halved for C1 doubled (vforce-settling.md):

- Every nfet path reaches vctrl or vc1 from the middle of the C1 gate's lvt pair, which is pulled to vdda when the
  tap is off. The vctrl gate is one lvt nfet from that middle to vctrl (W=4, two fingers). Off, its source is vctrl
  and its gate is at vssa, so vgs is -0.35 V at the lower point and -1.36 V at the upper one.
- The pfets of the 0.55, 0.75, 0.85 and 0.95 V taps are gone, and the lvt pairs are wider instead.
- Only the 1.15 V tap keeps pfets, because no nfet conducts there at ss and -40 C. They are pfet_01v8_lvt at
  L=0.6 um, which leaks 7.3 pA/um at the upper point against 325 pA/um at L=0.35 um, for 2.1 times the resistance
  per um at the 1.15 V tap at ss and -40 C. At L=1 um the leakage falls to 1.3 pA/um, but the larger gate released
  too much charge onto C1 (vforce-release.md). The standard pfet leaks 3000 times less at L=0.25 um than at
  0.15 um, but then has 18 times the resistance of the lvt pfet at L=1 um at that tap.

With the vforce bench on commit 37bb7a0 (schematic), ff, 125 C, 1.71 V:

| Leakage with the ladder off (nA) | Commit 4759a58 | Commit 37bb7a0 |
|---|---|---|
| Onto vctrl (leak_vctrl_na) | 2.36 | 0.124 |
| Onto vc1 (leak_vc1_na) | 27.0 | 1.45 |

At ss and 125 C it reads 0.082 nA onto vctrl and 1.17 nA onto vc1. What remains on vc1 is mostly junction leakage of
the lvt pair drains that face vc1 (352 um of nfet in all), whose channels leak under 1 pA there, and the 1.15 V tap's
C1 pfet (about 0.4 nA). Holding vc1 under 1 nA as well would take narrower pairs, which the settling at ss and -40 C
does not leave room for. The leakage onto vc1 counts as much as that onto vctrl in lock, since the pump must carry
it through R1.

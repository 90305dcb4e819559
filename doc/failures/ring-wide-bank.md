# Wider bank and linear V-to-I: band overlap missed at ss

The ring's bands must set its range, so that at every corner the band that the calibration picks holds the word plus
and minus 2 % inside its reach. The reach was to run from vctrl 0.65 to 1.05 V, the gain to stay near 0.8 f per volt
there, and band 0 over band 15 at the search level (0.85 V) to reach about 3.6 or more. Four sizings were drawn with
a new layout script, extracted with LVS matching (DRC was run on attempt 1 alone, clean in Magic and KLayout) and run in a ring bench variant that judged the rows at 0.65, 0.85
and 1.05 V with 5 fF of route load on p1 and p2 and an AC run for the bank's off-capacitance
(`signoff sim signoff/delmash.toml ring --corner C`, extracted ring). None of them is in the tree.

Sizes common to the four: bank MIMs 2.1 x 2.1, 2.1 x 4.2, 4.2 x 4.2 and 4.2 x 8.4 um; starving devices 64/0.5
(pfet) and 32/0.5 (nfet) with the nbias and pbias diodes doubled, so the starving mirrors keep their ratio of eight
with half the overdrive; V-to-I nfet_01v8_lvt 3/1. The layout of attempt 1 came to 2,733 um2 and 307 fF of wiring.

| Attempt | Change | Bank ratio tt / ss / ff | Gain, f per volt, ss | band_overlap tt / ss / ff (%) | Off-capacitance (%) |
|---|---|---|---|---|---|
| 1 | switches 0.42, 0.42, 0.84, 1.68 um; inverters 8/4; fixed part 1.5 times the bias; R1 4.5 um | 6.0 / 6.0 / 6.0 | bands out of order | -1765 / -199 / -190 | 15 to 16 |
| 2 | switches doubled; inverters 6/3; R1 3.5 um | 5.6 / 5.8 / 5.4 | 0.47 to 1.15 | 36 / -15 / 35 | 25 to 29 |
| 3 | R1 3.0 um | 5.6 / 5.7 / 5.3 | 0.48 to 1.16 | 41 / -13 / 45 | 25 to 29 |
| 4 | fixed part equal to the bias | 6.0 (ss) / 5.5 (ff) | 0.57 to 1.44 | - / -0.3 / 19 | 25 to 29 |

In attempt 1 the 0.42 um switches of bits 0 and 1 were too weak for their capacitors: with the switch on, the plate
still swung 25 % and 43 % of the node's swing, band 2 ran as fast as band 1 at tt, and at ss turning bit 1 on made the
ring faster than band 0. Doubling the switches put every band in order at tt, ss and ff, first in a run with the
fixed part twice the bias and R1 4.5 um, whose other figures were not kept, and then in attempts 2 to 4.

From attempt 2 on, the nearest band at 0.85 V held the word plus and minus 2 % inside the measured reach at tt and ff
(margin 7.7 % and 14 %), and at ss missed by 0.6 % for words 8.56 to 8.61 (attempt 2), by the same amount at 8.66 to
8.71 (attempt 3), and held with 1.1 % to spare in attempt 4. band_overlap (at least 25 %) failed on the pair band 0
and band 1 at ss in attempts 2 to 4, and at ff in attempt 4.

## Cause

The extracted wiring is smaller than the schematic estimate, so the bank's ratio came out near 5.7 rather than 4, and
the step from band 0 to band 1 is 28 % at ss. At ss band 0 runs close to the inverters' own delay, so its gain
compresses to about 0.5 f per volt and the reaches of bands 0 and 1 barely meet. A smaller fixed part raises the
gain, but at ff (-40 C) the fast bands then fall into the reduced-swing mode of ring-small-swing.md below about
0.75 V, which lowers the overlap there. MIM units of 1.6 and 1.8 um, which would have brought the ratio near 4 and the
step near 20 %, broke the new layout script (LVS: at 1.6 um p2 shorted to the supplies, at 1.8 um the top plates of
one node's bank joined the next node), and that was not mended. The off-capacitance stays at 25 to 29 % of band 0's load with the doubled switches,
mostly the plates' own wiring and junctions.

Estimate runs on a schematic with 11 fF of wiring on each node (band 0 at 1.1 V within 1.4 % of the extracted
ring at tt) showed that inverters at twice the minimum length (L = 0.3 um) run band 0 at 0.63 GHz with 40 uA in
the nbias diode, against 1.15 GHz at L = 0.15 um, so twice the minimum length was not drawn.

## Fix

Not mended. The ring in the tree is the one signed off before. The next sizing needs the layout script to take
smaller units, a unit near 1.6 um with the doubled switches, and a fixed part that keeps the fast bands out of the
reduced-swing mode at ff. The calibration, the model bench and the route loads wait for that ring, because on the
present ring they fail rows that it meets today (ring-reach-levels.md).

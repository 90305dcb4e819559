# Wider bank and linear V-to-I: band overlap missed at ss

The ring's bands must set its range, so that at every corner the band that the calibration picks holds the word plus
and minus 2 % inside its reach. The reach was to run from vctrl 0.65 to 1.05 V, the gain to stay near 0.8 f per volt
there, and band 0 over band 15 at the search level (0.85 V) to reach about 3.6 or more. Four sizings were drawn with
a new layout script, extracted with LVS matching (DRC was run on attempt 1 alone, clean in Magic and KLayout) and run in a ring bench variant that judged the rows at 0.65, 0.85
and 1.05 V with 5 fF of route load on p1 and p2 and an AC run for the bank's off-capacitance
(`signoff sim signoff/delmash.toml ring --corner C`, extracted ring). None of them is in the tree; the sizings that
followed, and the one in the tree, are under Fix below.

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
step near 20 %, broke the new layout script (LVS: at 1.6 um p2 shorted to the supplies, where the narrower stages
collided, and at 1.8 um the top plates of one node's bank joined the next node). Fix below mends the 1.6 um case;
1.8 um was not drawn again. The off-capacitance stays at 25 to 29 % of band 0's load with the doubled switches,
mostly the plates' own wiring and junctions.

Estimate runs on a schematic with 11 fF of wiring on each node (band 0 at 1.1 V within 1.4 % of the extracted
ring at tt) showed that inverters at twice the minimum length (L = 0.3 um) run band 0 at 0.63 GHz with 40 uA in
the nbias diode, against 1.15 GHz at L = 0.15 um, so twice the minimum length was not drawn.

## Fix

Three more sizings followed on the same script, with the stage pitch kept at least as wide as a stage's tail,
inverter, split tail and dummy (with a narrower bank the stages had collided and shorted p2 to the supplies), and
p1's drop onto its bank jogged right above the switches when the bank ends short of p1's track. All three kept
attempt 4's devices: inverters 6/0.15 and 3/0.15, switches 0.84, 0.84, 1.68 and 3.36 um, the fixed part equal to
the bias, R1 3.0 um. Each was extracted with LVS matching and run with the same ring bench command; the DRC and LVS of
`signoff run signoff/delmash_ring.toml` passed for attempts 5 and 7.

| Attempt | Change | Bank ratio tt / ss / ff | Gain, f per volt, tt / ss / ff | band_overlap tt / ss / ff (%) |
|---|---|---|---|---|
| 5 | MIM units 1.6 um: 1.6 x 1.6 to 3.2 x 6.4 um | 3.86 / 4.03 / 3.61 | 0.75-1.80 / 0.54-1.33 / 0.58-2.10 (0.65 to 1.05 V) | 106 / 35 / 83 at 0.65 and 1.05 V; 69 / 5 / 74 at 0.70 and 1.00 V |
| 5a | attempt 5 with the fixed part 1.5 times the bias | 3.72 / 3.88 / 3.49 | - | 103 / 19 / 119 at 0.65 and 1.05 V; 61 / -10 / 90 at 0.70 and 1.00 V |
| 6 | bit 0 at 1.6 x 1.2 um, three quarters of a unit | 3.81 / 3.99 / 3.57 | 0.82-1.84 / 0.56-1.37 / 0.72-2.14 | 71 / 25.4 / 53 at 0.70 and 1.00 V |
| 7 | MIM units 1.35 um: 1.35 x 1.35 to 2.7 x 5.4 um | 3.03 / 3.20 / 2.82 | 0.81-1.73 / 0.54-1.28 / 0.70-1.96 | 120 / 31 / 132 at 0.70 and 1.00 V |

Attempt 5 met band_overlap at the old reach, 0.65 to 1.05 V, but the model bench on it (`signoff sim
signoff/delmash.toml model --corner C`, sequencer with reach factors 2 and 2, K_TRIM 504) showed that this reach is
not where the loop holds: at tt three of 40 reach ends held no loop and at ff at least one, since band 3 at tt runs faster at 0.55 V
than at 0.60 V and its reach, extrapolated in a line from the trim counts, ran below that fold, and at the top of
the reach, near 1.08 V, the gain fell to 0.53 GHz/V and fc to 0.86 MHz. The sequencer's reach factors are now 1 and 1,
so the reach runs from a quarter of the trim span below the 0.75 V count to a quarter above the 0.95 V count, 0.70 to
1.00 V, and the ring bench judges its rows there (model-reach-fold.md). At those levels band 0 runs 19 % faster
than band 1 at ss, nearly all of what band 0's reach spans, since band 0's gain at ss is
0.54 f per volt: the overlap fell to 5 %. A larger fixed part (5a) lowers that gain further. A smaller bit 0 (6) shrinks
the first step but lengthens the second, from bit 0 alone to bit 1 alone, and that pair then read 25.4 %.

Attempt 7, in the tree, shrinks every unit, so that each capacitance step is about three quarters of attempt 5's.
The bank ratio falls to 2.8 to 3.2, below the 3.6 aimed for, and the ring still spans the output range with margin at
the reach ends: band 0 at 1.00 V runs 1.606 GHz at ss against the 1.224 GHz that word 12 plus 2 % needs, and
band 15 at 0.70 V runs 0.537 GHz at ff against the 0.588 GHz of word 6 less 2 %. The bank's off-capacitance reads
22.6, 26.4 and 21.3 % of band 0's load (44.5, 42.9 and 44.5 fF) at tt, ss and ff, and the layout is 2,564 um2.
The gain inside the reach still spans 0.54 to 1.96 f per volt over the bands and corners, not the 0.8 aimed for: the
fast bands run partly on the inverters' own delay, which vctrl does not tune, and the slow bands are starved harder.

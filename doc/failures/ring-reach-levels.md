# The present ring at the sequencer's own levels misses range_low at ff

The sequencer takes a new word directly while it lies inside the band's reach, which runs from a quarter of the trim
span below the 0.75 V count to a quarter below the 0.95 V count, that is from about 0.7 to 0.9 V. The ring bench
judges range_low, range_high and band_overlap at 0.5 and 1.2 V, which no calibrated loop reaches. A bench variant
that judged them at 0.7, 0.85 and 0.9 V, and measured the bank's off-capacitance with an AC run, was run on the
extracted present ring (`signoff sim signoff/delmash.toml ring --corner C`, extracted ring, no route loads):

| Figure | tt | ss | ff |
|---|---|---|---|
| Band 15 at 0.7 V (range_low, at most 0.6 GHz) | 0.508 | 0.430 | 0.636 |
| Band 0 at 0.9 V (range_high, at least 1.2 GHz) | 1.595 | 1.279 | 2.035 |
| Overlap of adjacent reaches (band_overlap, at least 25 %) | 214 | 57 | 295 |
| Band 0 over band 15 at 0.85 V | 2.28 | 2.45 | 2.12 |
| Gain in the reach, f per volt | 1.10 to 1.51 | 0.66 to 0.97 | 1.40 to 1.90 |
| Bank off-capacitance, % of band 0's load | 23.3 | 25.5 | 20.8 |
| Band 0's load at 0.85 V, fF | 32.7 | 31.9 | 33.8 |

At ff the slowest band's reach starts at 6.36, so words 6.0 to about 6.35 lie below every reach and each 2 % change
there recalibrates. This is the ff part of the design review's CR1 and of model-ff-slowest-band.md. The same variant
with 5 fF of route load on p1 and p2 (CR2) slowed band 0 at 1.1 V from 1.757 to 1.581 GHz at tt and to 1.234 GHz at
ss, where word 12 would then lock near vctrl 1 V, above its band's reach.

## Fix

The ring was redrawn with a larger bank of 1.35 um units (ring-wide-bank.md, attempt 7), and the sequencer's reach
was set to 0.70 to 1.00 V (model-reach-fold.md). The ring bench now judges its rows at 0.70, 0.85 and 1.00 V with
5 fF of route load on p1 and p2 in every deck, and band 15 runs 0.537 GHz at 0.70 V at ff. The figures above stand
as the measurement of the earlier ring.

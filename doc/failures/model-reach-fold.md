# Reach ends past the ring's fold and its compression held no loop

The sequencer works out a band's reach in a line from its two trim counts, at 0.75 and 0.95 V, and with reach
factors of 2 and 2 quarters it ran from 0.65 to 1.05 V. On attempt 5 of ring-wide-bank.md the model bench
(`signoff sim signoff/delmash.toml model --corner C`, extracted ring, K_TRIM 504) found at tt three of 40 reach ends
that held no loop of their calibration, and at ff at least one. Band 3 at tt runs 0.867 GHz at 0.65 V, 0.847 GHz at
0.60 V and faster again at 0.55 V, so the low end of its reach, word 8.45, lay below the fold and the loop ran to
the rail. At the top of the reaches the ring compresses: band 10 at tt locked at 1.077 V with 0.53 GHz/V, half its
gain at 0.85 V, and fc fell to 0.86 MHz, under the bandwidth row's 1 MHz. The bandwidth row read 0 MHz at tt and ff
and 0.81 MHz at ss.

The bench's K_TRIM search (`python3 benches/model.py --reach PARAMS ... --factors BELOW ABOVE`, on the three
corners' fitted parameter files of the same runs) weighed the factors:

| Factors, quarters | Reach | Best K_TRIM | fc at the reach ends, lowest |
|---|---|---|---|
| 2 and 2 | 0.65 to 1.05 V | none holds | 0 MHz (no loop) |
| 2 and 1 | 0.65 to 1.00 V | none holds | 0 MHz (no loop) |
| 1 and 2 | 0.70 to 1.05 V | none holds | 0.675 MHz at K_TRIM 432 |
| 1 and 1 | 0.70 to 1.00 V | 560 | 1.119 MHz |

## Fix

The reach factors are 1 and 1 in rtl/sequencer.sv and rtl/delmash_logic.sv, so the reach runs from 0.70 to 1.00 V,
and the ring bench judges range_low, range_high and band_overlap at those levels. That reach shortened the overlap
of bands 0 and 1 at ss, which the ring of attempt 7 restores. On that ring the same search gives K_TRIM 576, which
holds every reach end at 1.122 MHz or more and puts fc at the calibrated words at 1.44 to 1.86 MHz.

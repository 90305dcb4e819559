# Bandwidth fell to 0.25 MHz at the top of a band's reach

A new word goes straight to the modulator when it lies inside the band's reach, c1 - 3/4 (c2 - c1) to c2 + 3/4 (c2 - c1) trim counts. The model bench walks from a locked word to each end of that reach and judges the loop there (FL6). At tt, after a calibration at word 9.0 (band 11, code 8), the top end is word 11.27, where the loop settles at vctrl 1.41 V. The ring's gain there is 0.13 GHz/V against the trim's secant of 1.07 GHz/V, so the crossover is 0.25 MHz with 30 degrees of margin (signoff sim signoff/delmash.toml model --corner tt, schematic). The bottom end, word 6.08 at 0.65 V, gives 3.0 MHz.

The ring's tuning curve is concave: at tt its gain falls by half from 0.75 V to 0.95 V and by ten from 0.75 V to 1.4 V, and the reach's linear extrapolation of the two trim counts runs far up that flat part. A word above the calibration word also raises N, which lowers the crossover further; a word below it does the opposite.

A single direct change to a reach end (33 % here) slipped the lock windows by three counts and recalibrated, so the bench moves the word in direct changes of at most 4 %, 2.5 us apart, each judged against the calibration.

The bench also checks every band from the tables alone: for calibrations at both ends of the words that keep a band, it computes the crossover at the calibration word and at both reach ends. Over the tt, ss and ff tables of the same runs, with K_TRIM 504:

| REACH_BELOW, REACH_ABOVE (quarters) | Crossover (MHz) | Smallest margin (deg) |
|---|---|---|
| 3, 3 | 0.23 to 3.39 | 28 |
| 0, 0 | 0.85 to 2.48 | 55 |
| 1, -1 | 1.09 to 2.82 | 59 |

No reach with factors of zero or more holds 1 to 3 MHz: at the 0.95 V trim point itself band 15, calibrated at 6.55 and moved to 8.04, gives 0.85 MHz at tt, and raising K_TRIM to 620 for it puts ff at 3.01 MHz. A reach from c1 - 1/4 to c2 - 1/4 of the trim span (REACH_BELOW 1, REACH_ABOVE -1) holds the crossover within 1.05 to 2.85 MHz and the margin above 52 degrees at all three corners for K_TRIM 496 to 512 (python3 benches/model.py --reach on the three parameter files of the runs in build/work/fit/tt4, ss4 and ff4). Words outside that reach recalibrate, so more 2 % changes near a reach end then recalibrate instead of relocking (model-ff-slowest-band.md).

# Jitter at the worst case

The noise bench judges the jitter row at its worst case. Besides the four calibrated words it searches the reaches of every band that calibrates a word from 6.00 to 7.00 (bands 12, 13 and 14 at tt), with every word that a direct change can take and the pump code scaled to it, and each trim count taken as counted and one clk_div edge either way. It judges both reach ends of each band's lowest and highest calibration, each band's lowest crossover and the highest crossover of the low words, every case at its own word and at the fractions k/64 with the modulator at its reset setting (dither off). The run below is `signoff sim signoff/delmash.toml noise --corner tt -j 1` at commit 18a55ca (extracted ring, other blocks as schematics, 523.7 CPU seconds).

| Case | Band, code | vctrl (V) | fc (MHz) | Own word (ps) | Worst fraction (ps) |
|---|---|---|---|---|---|
| word 6 + 1/64, calibrated | 14, 6 | 0.838 | 0.876 | 78.3 | 78.6 |
| word 6.5, calibrated | 13, 7 | 0.852 | 0.952 | 69.2 | 71.1 |
| word 11.5, calibrated | 4, 9 | 0.828 | 0.940 | 52.2 | |
| word 12 - 1/64, calibrated | 4, 9 | 0.860 | 0.874 | 53.3 | |
| word 6.00 taken directly, reach low end of band 12 | 12, 6 | 0.779 | 0.977 | 79.5 | 81.4 |
| word 6.00 taken directly, reach low end of band 13 | 13, 6 | 0.808 | 0.933 | 79.5 | 81.2 |
| word 6.00, reach low end of band 14 | 14, 6 | 0.837 | 0.884 | 76.7 | 78.3 |
| lowest fc, word 8.445 in band 12 | 12, 8 | 1.006 | 0.698 | 56.0 | 56.4 |
| highest fc of the low words, word 6.398 | 12, 7 | 0.812 | 1.038 | 72.5 | 73.6 |

jitter_ps reads 81.4 ps against 35 ps, at word 6.00 taken by a direct change in band 12 (calibrated at 6.66 or 7.02), with the modulator at fraction 11/32. With dither on the same case reads 80.4 ps. The breakdown of the worst case follows.

| Source | ps rms | Share of the variance |
|---|---|---|
| Ring's nbias and pbias mirror chain | 61.30 | 56.7 % |
| Bias cell, through the ring's current sensitivity | 48.66 | 35.7 % |
| MASH 1-1, dither off, fraction 11/32 | 17.38 | 4.6 % |
| Ring stage devices | 12.96 | 2.5 % |
| Filter R1 | 5.32 | 0.4 % |
| Pump, folding through the pulse table, voff, reference buffer, retimer | 0.75, 0.53, 0.47, 0.22, 0.06 | under 0.1 % |

## Cause

The worst case is a reach low end, not the lowest crossover. The reach low ends lock at 0.78 to 0.84 V, where the ring's starving current is least and its bias terms are largest. The current sensitivity of band 13 reads 11.8, 10.6 and 7.2 MHz/uA at 0.80, 0.85 and 1.00 V, so the ring's terms fall faster with vctrl than they grow as the crossover falls. The lowest crossover that the trim and the code scaling leave, 0.698 MHz at word 8.445 in band 12 (vctrl 1.006 V, a calibration at 6.665 with both trim counts one edge low), reads 56.4 ps.

The undithered modulator gives 17.4 ps at its worst fraction 11/32 through the worst case's loop, against 11.9 ps from the white-noise formula and 12.0 ps with dither on. The fraction 11/32 is the worst at every case of the low bands. The fraction scan keeps each case's loop and ring, so the worst figure pairs the reach end at 6.00 with the modulator at 6 + 11/32. With every case at its own word the worst reads 79.5 ps.

The crossover in this tree is 0.70 to 1.04 MHz over the low bands' reaches, against 1.61 to 1.77 MHz at the calibrated words in the release's run, because R1 is halved and C1 and C2 doubled while the pump still runs its 0.5 uA unit. That halves the loop gain, and the ring's terms grow with it. The calibrated words read 78.3, 69.2, 52.2 and 53.3 ps here, against 57.2, 49.0, 36.4 and 35.1 ps in the release.

## Fix the figures point to

The pump's unit current must double with the filter change, so that fc returns to that of the release, and the search must then run again, since the worst case moves with the loop gain and with the vctrl of the reach ends. The ring's bias chain and the bias cell still carry 92 % of the variance at the worst case, so the row needs the ring's starving current from a fixed part on a bias line filtered well below fc and a control part from the V-to-I alone (doc/failures/jitter-ring-bias-flicker.md). Because the reach low ends are the worst cases, the bias path must be judged at the bottom of the reach (0.78 V here), not at the search level.

## Bench time

The first complete search took 615.5 CPU seconds against the bench's 600 with nine ring operating points. The calibrations at the band ends are no longer judged at their own lock points, only at their reach ends, and the table levels 0.55, 0.60 and 1.15 V are not measured for the low bands. The run above takes 523.7 s, of which the eight kick transients take 311 s and the pulse tables at codes 5, 7 and 10 take 101 s. A case list that spans more vctrl levels will exceed the budget by about 40 s a level.

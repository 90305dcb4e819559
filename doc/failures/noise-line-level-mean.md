# Ring line sensitivities from a mean of samples

The noise bench measures the ring's sensitivity to its nbias, pbias and voff lines by stepping a current into each line and dividing the frequency step by the line's move. Runs of the kick deck in band 14 at three levels 12 mV apart (benches/noise_ring.sp on the netlist of the run below) gave an nbias sensitivity that jumped by 11 % while the frequency step moved smoothly.

| vctrl (V) | Frequency step (MHz) | nbias move, mean of samples (mV) | Sensitivity (GHz/V) | nbias move, time average (mV) | Sensitivity (GHz/V) |
|---|---|---|---|---|---|
| 0.8384 | 3.301 | 0.792 | 4.168 | 0.869 | 3.797 |
| 0.8442 | 3.262 | 0.804 | 4.057 | 0.862 | 3.786 |
| 0.8500 | 3.223 | 0.873 | 3.692 | 0.854 | 3.774 |

The chain term goes as the square of that sensitivity, so it could read 27 % high or low in power from one level to the next.

## Cause

The lines ripple at the ring's frequency, and ngspice puts most of its time points near the ring's edges. The bench took each line's level as the plain mean of the samples in its window, which weighs the ripple near the edges far more than the rest of the cycle. The error changes with the phase of the window against the ring, so it differs between levels and bands.

## Fix

The bench now takes each level as the time average over the whole ring periods inside its window (line_level in benches/noise.py, test_line_level_is_a_time_average_over_whole_periods). The three levels then read 3.797, 3.786 and 3.774 GHz/V. With the fix, `signoff sim signoff/delmash.toml noise --corner tt -j 1` (extracted ring, other blocks as schematics, commit 18a55ca) moves the chain term at 6 + 1/64 from 61.0 to 62.0 ps, and jitter_ps from 83.6 ps (a reach end in band 13) to 81.4 ps (a reach end in band 12).

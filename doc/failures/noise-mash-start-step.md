# Modulator record with its start step

The noise bench takes the MASH term from the sequence of rtl/mash11.sv itself, with its register pipeline. The first version of that sequence started at reset, and its phase record read far too high at the simple fractions. Through the loop of tests/test_noise.py (7 uA, 0.9 GHz/V, 20 kOhm, 20 pF, 1.2 pF) word 6.5 read 96.5 ps over whole periods against 19.2 ps, and word 6 + 3/8 read 118.3 ps against 68.6 ps. The Hann-windowed estimate of the same record read 19.2 and 68.6 ps at 6.5 and 6 + 3/8, so the two estimates disagreed.

## Cause

The pipeline gives two edges of y = 0 after the fraction loads, and the record then ran on for 2^17 edges. The lateness is the running sum of y less its mean, so the start shifted the record's mean by a few parts in 10^5 and the sum drifted into a ramp. Taken as periodic, the ramp is a sawtooth whose power falls as 1/f^2 and lies inside the loop's band. The loop tracks such a step, so it is no jitter.

## Fix

The bench now leaves out the first 4096 edges after reset (MASH_SKIP in benches/noise.py). An undithered record of a fraction k/64 then holds whole periods of the modulator, and the windowed and whole-period estimates agree within 1 % at 6 + 1/64, 6 + 1/16, 6 + 3/8 and 6.5 (test_windowed_estimate_matches_whole_periods). The sequence matches rtl/mash11.sv in Icarus edge for edge, with dither off and on (test_mash_sequence_is_the_rtl).

# Loop bench stalls at ff

The first CI run of the loop bench at ff never finished its band search. Each run held ring node p1 at 0 V with an
`.ic` so that the ring would start from its operating point. At ff and -40 C, ngspice found no operating point with
p1 held (gmin and source stepping failed) and its transient fallback made no progress for over 15 minutes. Holding
p1 at 0.6 V failed the same way. Without any hold the operating point converges at every corner, but the ring
then stays at its metastable point at tt and ss.

The fix starts every run of the bench from the operating point at 95 % of vdd and steps the supply to vdd between
50 and 100 ps. In 5 ns scratch runs of the closed-loop deck the ring then swings rail to rail and starts within
1.1 to 1.6 ns at tt, ss and ff.

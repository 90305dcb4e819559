# Loop bench stalls at ff

The first CI run of the loop bench at ff never finished its band search. Each run held ring node p1 at 0 V with an
`.ic` so that the ring would start from its operating point. At ff and -40 C, ngspice found no operating point with
p1 held (gmin and source stepping failed) and its transient fallback made no progress for over 15 minutes. Holding
p1 at 0.6 V failed the same way. Without any hold the operating point converges at every corner, but the ring
then stays at its metastable point at tt and ss.

The fix starts every run of the bench from the operating point at 95 % of vdd and steps the supply to vdd between
50 and 100 ps. In 5 ns scratch runs of the closed-loop deck the ring then swings rail to rail and starts within
1.1 to 1.6 ns at tt, ss and ff.

The CI run that followed showed the fix was not enough. At ff one of the vctrl search runs again found no operating
point (gmin and source stepping failed) and hung in the transient fallback. Every run of the loop bench now also sets
`.option rshunt=1e12`, a 1 TOhm shunt from every node to ground that draws under 2 pA. The same ff run then finds
its operating point with no stepping failure and finishes in 34 s of CPU.

# Pump bench measured before its samples had settled

The first pump bench held the detector enabled from the operating point and read the net charge of the eleventh
reference cycle. In some mismatch samples the operating point leaves a detector flip-flop set, so the pump runs
until the first reference edge resets it. Sample 15 at ss took -9.1 fC in its first cycle. Through C2 that is a
step of several mV on vctrl, which the replica amplifier follows over about 100 ns, and the net charge still moved
by 15 aC a cycle at the eighth cycle. With the detector enabled from the operating point the bench read 26.2 ps at
0.85 V for that sample, and 14.8 ps once it started reset (schematic with an intermediate sizing of the
amplifier, scratch runs of the bench).

The bench now holds en low through the operating point and raises it 1.4 ns before the first edge, so both
flip-flops start reset. The first cycle of sample 15 then takes -58 aC and the charge is within 5 aC of its final
value from the third cycle on. Cycles 2 to 5 are averaged.

The first bench also printed charge over current, which is positive when the pump adds charge at zero offset. The
loop reports the feedback offset (late positive) at which the net charge vanishes, which is minus that figure. Its
sample means at 0.85 V, -29, -49 and -1.4 ps at tt, ss and ff, are +29, +49 and +1.4 ps in the loop's sign, against
the loop's 8.0, 3.5 and 5.3 ps. The bench now prints static_phase_mid_ps in the loop's sign. The first design
measured by the new bench without mismatch gives +10.5, +27.0 and +3.3 ps at tt, ss and ff. The present design
gives the figures in the table (schematic, `signoff sim signoff/delmash.toml pump`, 16 samples and without
mismatch):

| Corner | Without mismatch (ps) | Mean of 16 samples (ps) | Sigma of 16 samples (ps) |
|---|---|---|---|
| tt | -1.0 | +4.2 | 23.3 |
| ss | +14.9 | +22.2 | 19.8 |
| ff | -0.7 | +1.7 | 10.0 |

The difference that remains at ss between the first design's +27.0 ps and the loop's 3.5 ps was not traced here.
The two benches feed the detector different edges (100 ps through 50 Ohm here, the reference buffer and the
retimer in the loop), and the loop must be run again with the present detector before the two are compared.

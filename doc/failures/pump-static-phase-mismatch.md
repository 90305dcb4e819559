# Static phase with mismatch at ss

The pump bench (benches/pump.sp, 16 mismatch samples, vctrl at 0.35 V, 0.85 V and vdd - 0.35 V) gives a worst static
phase of 102.5 ps at tt, 138.6 ps at ss and 71.1 ps at ff on the schematic. At ss two of the 16 samples exceed the
specification's 120 ps.

The error comes from the steering switches at the ends of the range. Near vdd - 0.35 V the NMOS switches, and near
0.35 V the PMOS switches, run saturated as followers, so the sum node sits one Vgs from the gate rail. The threshold
mismatch between the vctrl switch and the dump switch (minimum-size devices) then moves the sum node between the two
states, and the charge on the sum node (array drains, bit switches and switch sources, some 20 to 30 fF) is taken
from vctrl each pulse. Shrinking the bit switches (bit 5 from W 16 to W 2) cut the worst tt sample from 196 ps to
102 ps.

Larger steering switches (W 4 and 2, L 1) were tried to match the thresholds, but their channel charge made the net
charge 2.3 fC a cycle at 0.35 V without mismatch, so they were not kept. The remaining options are lower sum-node
capacitance (cascoded arrays, where the 0.35 V headroom allows) or switches held in triode by a gate rail above the
sum node.

## Attempt 2, transmission-gate steering

Each steering switch got a complementary device in parallel (an NMOS W 1 beside each PMOS switch, a PMOS W 0.5 beside
each NMOS switch), so one device of every pair is in triode from 0.35 V to vdd - 0.35 V and the sum nodes stay within
a few mV of vctrl or the dump node. The complementary gates come from four local inverters, so the added devices also
switch make before break. Driving them from up, upb, dn and dnb directly made them break before make, and the nominal
static phase at ss rose to 146 ps. With the local inverters a 30 mV threshold offset on both dump switches moved the
nominal ss figure by under 5 ps, against 52 ps before. A PMOS W of 2 gave -82 ps nominal at vdd - 0.35 V from its
channel charge, W 1 gave -33 ps and W 0.5 gave -17 ps.

Over 16 samples at ss (schematic, scratch configuration running benches/pump.sp) the worst was still 159.1 ps, at
0.85 V, with a sigma of 31.9 ps. A scratch bench that times the detector outputs over the same samples showed why.
The up and dn pulses (about 570 ps wide at ss) differed in width by -48 to +67 ps from sample to sample, and the
difference correlated with the net charge (0.73). The minimum-width gates of the detector's two paths set the error.

## Attempt 3, wider detector gates

Every width in the detector was made four times larger (lengths unchanged), and the pump's local inverters with it.
The nominal ss pulse width fell to 470 ps, and the delay mismatch should halve. Over 16 samples (schematic, scratch
configuration running benches/pump.sp) the worst static phase is 113.4 ps at ss (sample 15, 0.85 V, sigma 23.9 ps),
82.6 ps at tt (sample 15, 0.85 V, sigma 16.0 ps) and 36.9 ps at ff (sigma 8.5 ps). The row is met, but the 90 ps aim is not. The worst samples are all at 0.85 V, where the nominal
figure is about -40 ps at ss. The remaining spread is most likely the up and dn current mismatch over the pulse and the
detector's residual timing mismatch, which were not separated. Shorter pulses (less reset delay, which current steering allows) and a centred
mid-rail figure are the next steps.

## Attempt 4, shorter reset

The detector's reset now averages 250 ps of up and dn time at ss (doc/failures/pfd-reset-width.md), the replica
amplifier's input pairs are smaller (doc/failures/filter-c2-amplifier-load.md), and the bench starts both
flip-flops reset and holds the solver to the charge it measures (doc/failures/pump-bench-startup.md,
doc/failures/pump-bench-charge-accuracy.md). Over 16 samples (schematic, `signoff sim signoff/delmash.toml pump
--corner tt,ss,ff --samples 16`):

| Corner | Worst static phase (ps) | Where | Sigma of the worst over levels (ps) | Worst dump offset (mV) |
|---|---|---|---|---|
| tt | 59.4 | sample 9, 0.35 V | 13.0 | 3.98 |
| ss | 66.9 | sample 10, 0.85 V | 12.8 | 3.62 |
| ff | 58.4 | sample 9, 0.35 V | 10.2 | 4.00 |

Without mismatch the worst is 18.7, 22.5 and 20.7 ps at tt, ss and ff, at the ends of the range.

The samples draw their mismatch in the order of the devices, so a sample number names a different set of draws
after each change of the netlist. The worst samples at the low end follow the dump offset. Shifting the dump node
by a fixed offset in a scratch copy of the pump moved the static phase by 12.3 ps/mV at 0.35 V, 4.6 ps/mV at
0.85 V and 5.9 ps/mV at 1.45 V (tt, no mismatch), as if 86, 32 and 41 fF were shared between vctrl and the dump
node each cycle, against the 35 fF of the budget. Sample 9 at tt sits 2.8 mV from the nominal offset at 0.35 V,
which accounts for about 35 ps of its -59.4 ps, and the nominal -17.6 ps for most of the rest. The worst sample at
ss (sample 10, 0.85 V) has a dump offset near nominal, so its error comes from the currents or the detector, which
were not separated. The path at the low end was not separated either. The likeliest is the make-before-break
overlap, during which the NMOS switches, strongly on at the low end, connect vctrl and the dump node through both
sides of a steering pair.

## At the lock codes

The figures above ran at code 14, which no word locks with on the drawn ring. The pump bench now runs each sample at
both ends of its corner's lock code range (`benches/lock_codes.txt`: 5 to 10 at tt, 8 to 17 at ss, 4 to 8 at ff).
Over 16 samples (schematic, `signoff sim signoff/delmash.toml pump --corner C` on the working tree after commit
1e9704c, runs pump2_tt, pump2_ss and pump2_ff):

| Corner | Worst static phase (ps) | Code | Samples over 120 ps | Worst dump offset (mV) |
|---|---|---|---|---|
| tt | 190.1 | 5 | 4 | 3.95 |
| ss | 109.9 | 8 | 0 | 3.64 |
| ff | 232.0 | 4 | 6 | 3.97 |

The worst ff sample (sample 9, code 4) reads -232 ps at 0.35 V, -125 ps at 0.85 V and -30 ps at 1.54 V. The model
bench's pulse tables without mismatch give -42.5, -21.0 and -8.2 ps at codes 5, 7 and 10 at tt, and -80.1, -39.5
and -24.6 ps at codes 4, 6 and 8 at ff, so the error goes as the inverse of the code. The pump's charge error each
cycle (the shared charge of the dump offset, the make-before-break overlap and the switches' channel charge, about
0.2 to 0.45 fC in the worst samples) does not scale with the DAC current, and at code 4 (2.0 uA at ff) it costs three
and a half times the phase that it costs at code 14.

The lock codes follow from the loop: fc near 1.5 MHz with R1 of 20 kOhm and the drawn ring's gain of 1.4 to 1.8 GHz/V
at tt and ff needs only 2 to 5 uA. The four attempts above cut the charge error at code 14 and did not change that
ratio. The fix that the figures point to raises the current at lock instead: halving R1 and doubling C1 and C2 keeps
the zero, the pole and fc with twice the pump current (the bias cell's V/R reference follows R1, so the unit current
doubles with it), which halves every figure in the table at the cost of about 10,000 um2 of MIM capacitance.

## Twice the current at lock

R1 is now 10 kOhm with C1 and C2 doubled (commit 4759a58), and the pump unit is 1.0 uA. The bias cell's V/R
reference has six 5 kOhm segments in place of twelve, so it gives 10 uA, and the unit times R1 stays at 10 mV
(the bias bench reads 9.95, 9.45 and 10.45 mV at tt, ss and ff). The codes, K_TRIM and the lock code ranges are
unchanged. Each DAC unit is two fingers of 0.5 uA, and the pump's diodes are twice as wide, so every device runs at
the current density and headroom of the 0.5 uA unit.

With only that change (commit 49a5553, `signoff sim signoff/delmash.toml pump --corner C`, schematic, 16 samples)
the worst static phase was 94.6 ps at tt (sample 4, code 5, 0.85 V), 85.7 ps at ss (sample 9, code 8, 0.85 V) and
95.6 ps at ff (sample 8, code 4, 0.35 V). Every figure met the row, but the worst samples at tt and ss had moved
to mid rail, where the error is not a fixed charge. Each sample's mid-rail figure at codes 5 and 10 agreed within
about 15 ps, so the charge scales with the current, and its sigma at tt was 44 ps. The cause is not the DC
currents or the detector. In the worst samples the DC up and down currents differ by 0.4 to 2.0 % (5 ps at most),
and the upb and dn windows by under 5 ps.

The samples were then reproduced outside the bench. The bench's deck was run alone with the sample's seed, and
sample 4 at tt read -94.6 ps as in the bench. On commit 49a5553 a 10 mV threshold offset on one device at 0.85 V
(tt, code 5, no mismatch) moved the figure by the following amounts.

| Device | Shift for 10 mV (ps) |
|---|---|
| Mpun, Mpxn (NMOS beside the source switches, W 1) | -7.8, +9.5 |
| Mnu, Mnx (sink switches, W 1) | +3.1, -4.1 |
| Mpu, Mpx (source switches, W 2) | +0.7, -1.3 |
| Mps2, Mns2 (bit 2, four units) | +15.8, +18.3 |

The switches are the smallest devices, so their threshold spread sets most of the mid-rail error. During the
make-before-break overlap (about 65 ps at each edge) the DAC current splits between the vctrl and dump sides of a
steering pair by their conductances, and the split follows the switches' threshold mismatch.

### Attempt 5, narrower NMOS switches

Narrower NMOS switches carry less channel charge, and that charge sets the fixed error at 0.35 V. The attempts
below ran in the reproduced deck with the replica amplifier's output stage at 60 uA (an earlier form of the fix in
pump-dump-offset-hot.md). With Mnu, Mnx, Mpun and Mpxn at W 0.42 the error at 0.35 V without mismatch fell from -58
to -2 ps at tt (code 5) and from -73 to -9 ps at ff (code 4). Over the samples at 0.85 V, however, the tt figure
spread from -188 to +247 ps (15 of 16 samples ran). With only
Mnu and Mnx at W 0.5 it spread from -89 to +158 ps at tt and from -51 to +161 ps at ss. Neither was kept.

### Attempt 6, wider NMOS switches

With the same four switches at W 2, the tt samples at 0.85 V spread over -116 to -4 ps, but the figure without
mismatch was -73 ps at 0.85 V and -152 ps at 0.35 V, which is their channel charge. Not kept.

### Attempt 7, shorter overlap

Both inverters of each overlap delay in the detector are now three times wider (W 12 and 6). The up window is now
181 ps against upb's 258 ps at tt, so the overlap falls from about 65 to 40 ps an edge. Over 16 reproduced samples
the tt spread at 0.85 V barely changed (-83 to +86 ps over the 15 that ran, against -95 to +68 ps on commit
49a5553), so the overlap's length is not the lever. The low end gained, however. The figure at 0.35 V without
mismatch moved from -58 to -48 ps at tt (code 5), and the worst ff sample at code 4 from -111 to -97 ps. In the
pump bench at ff (scratch copy of commit 05579bf with the first overlap delay) the worst sample read 107.6 ps,
against 94.9 ps with the shorter overlap. The change was kept, since it makes up for the amplifier's
offset fix, which moves the static phase at 0.35 V by about -12 ps per mV.

### Outcome

On commit 05579bf (`signoff sim signoff/delmash.toml pump --corner tt,ss,ff -j 2` and `--corner ff --at temp=125
--at vdd=1.71`, schematic, 16 samples) the row is met at both ends of every range:

| Corner | Code | Worst static phase (ps) | Where | Worst dump offset (mV) | CPU (s, 16 samples) |
|---|---|---|---|---|---|
| tt | 5 | 82.3 | sample 4, 0.85 V | 3.95 | 429.7 |
| tt | 10 | 83.4 | sample 9, 0.85 V | | |
| ss | 8 | 85.3 | sample 9, 0.85 V | 3.53 | 440.7 |
| ss | 17 | 79.5 | sample 9, 0.85 V | | |
| ff | 4 | 94.9 | sample 8, 0.35 V | 4.07 | 402.3 |
| ff | 8 | 44.5 | sample 9, 0.85 V | | |
| ff, 125 C, 1.71 V | 7 | 55.8 | sample 9, 0.85 V | 3.37 | 386.4 |
| ff, 125 C, 1.71 V | 16 | 55.7 | sample 9, 0.85 V | | |

The aim of 90 ps is met at tt and ss but not at ff code 4, where the fixed charge of the NMOS switches at 0.35 V
still dominates (-62 ps without mismatch). The mid-rail spread (sigma 44 ps at tt) comes from the steering
switches, whose threshold spread and channel charge trade against each other with their area, so it is left.

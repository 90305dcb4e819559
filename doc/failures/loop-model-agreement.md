# Model and transistor loop part after the phase step

The loop bench compares the detector error of the transistor loop with the fitted model, cycle by cycle, over the
1 ns phase step and the 0.5 % frequency step at word 12 (`signoff sim signoff/delmash.toml loop --corner C`, schematic
blocks). Each row is the largest difference of the two records over its window as a share of the transistor loop's
peak error there, at most 20 %. The first runs held the rows at ff and missed them at tt and ss:

| Corner | Band, code | phase_step_agree_pct | freq_step_agree_pct |
|---|---|---|---|
| tt | 6, 9 | 11.2 | 26.3 |
| ss | 3, 15 | 27.2 | 52.5 |
| ff | 13, 7 | 13.2 | 14.1 |

At tt the two records stay within 25 ps for the first 20 cycles of the phase step. The model then overshoots to
about +170 ps where the transistors reach +75 ps, and the difference of about 100 ps is still there when the
frequency step comes, whose own rise of about 390 ps agrees within 10 ps. At ss the transistor loop stands at
about -80 ps from 0.4 us to the frequency step while the model overshoots to +190 ps.

## Causes

Three causes were found at tt and ss, each with a run.

- The ring table had a point every 0.1 V, and the ring's gain falls steeply through the lock region. At tt the
  table gave 1.28 GHz/V at the lock point (0.829 V, band 6) against 1.39 to 1.41 GHz/V from the loop deck's own
  preset runs. A sweep with a point every 0.025 V reads 1.35 to 1.50 GHz/V on the two pieces around 0.829 V.
- The pump does not deliver its DC current in short pulses, and it remembers earlier pulses. With real edges
  through 50 Ohm into the detector and the pump at code 9 (tt, vctrl 0.83 V on the filter), a run of 1 ns down
  pulses delivers 3.63, 3.92, 4.04, 4.12 and finally 4.22 fC a comparison against 4.48 fC at DC, and the four
  comparisons at zero error after it still take 0.60, 0.32, 0.19 and 0.12 fC out of vctrl. About 14 % of each
  pulse's charge reaches vctrl only at later comparisons, half of what is held at each one. At zero error the pump
  puts 0.05 fC into vctrl a comparison at code 9, against 0.008 fC at the nominal code 14, which is why the
  transistor loop settles at -11 ps at tt where the model sat near 0.
- The ring drifts upwards after it starts. With vctrl held by an ideal source, band 6 at tt runs at 1198.9 MHz at
  20 ns, 1200.3 MHz at 140 ns and 1201.7 MHz at 1 us, and band 3 at ss rises by 2.5 MHz over its first 100 ns.
  The bottom plates of the bank capacitors whose switches are off float, and every cycle that pulls them below
  ground charges them through the switch's junction, so the load they add falls slowly. The transistor loop
  tracks the drift with a standing error, which is the -80 ps at ss, and the model has no such drift. The ring
  circuit is mended for this; the model leaves the drift out.

## Attempt 1, finer ring table and the pump's pulse charge

The model bench then measured every band at 0.3 to 1.5 V in steps of 0.1 V and the bands that can lock (those
within the output range, widened by 8 %, at 0.85 V) at 0.55 to 1.15 V in between, so the lock region has a point
every 0.05 V (the table was cut down later for CPU time, model-ring-sweep.md). It then finds the code that the sequencer picks at word 12, measures 28 comparisons of the detector
and pump at that code (trains of -1000 to +1000 ps of fb offset) and fits the pulse charge model of
model/delmash_params.sv to them: the zero-error charge, the charge of long trains at 30, 100, 300 and 1000 ps for
up and down, and the held share and its decay. The fit reproduces every comparison within 0.02 to 0.05 fC.

The agreement rows were taken on the transistor records of the first runs, with only the model side run again
(scratch replay of benches/loop.py's comparison on build/work/loop/run4_tt, run4_ss and run3_ff, parameters from
`signoff sim signoff/delmash.toml model --corner C`):

| Corner | Change | phase_step_agree_pct | freq_step_agree_pct |
|---|---|---|---|
| tt | table every 0.05 V | 9.9 | 22.3 |
| tt | table every 0.025 V | 10.2 | 23.5 |
| tt | table every 0.05 V, pulse charge | 9.1 | 19.5 |
| ss | table every 0.05 V, pulse charge | 30.4 | 63.1 |
| ff | table every 0.05 V, pulse charge | 4.0 | 10.4 |

The finer table alone gains 1 to 4 points at tt. Most of the gain comes from the zero-error charge, without which
the pulse model scores 10.3 and 22.2 % at tt; the held charge moves the figures by under 0.5 points there. At ss
the model now settles at +23 ps, as the pump does at code 15 there, while the drifting transistor ring holds the
loop at -29 ps, so ss is worse until the ring is mended. A point every 0.025 V gained nothing over 0.05 V at tt
and costs another 100 CPU seconds a corner, so the table keeps 0.05 V.

The model bench stays within its rows (lock, relock, bandwidth, margin met at tt, ss and ff) and takes 191, 198 and
235 CPU seconds at tt, ss and ff. Its frac_spur_dbc (a stretch row, missed before) reads -31.0, -37.1 and
-31.0 dBc against -35.9 dBc at tt before, because the pulse charge of up and down differs near zero error
(4.9 against 5.2 uA at 30 ps at tt), which folds the modulator's phase into tones. The held residual at the codes
with a measured pulse charge includes the static phase of -11 ps at tt.

## Attempt 2, the mended ring

With the ring's off switches held at a replica level (ring-bank-plate-drift.md) and the model of attempt 1, the
whole loop bench was run again (`signoff sim signoff/delmash.toml loop --corner C -j 1 --out
build/work/fidelity/loop_C`, schematic):

| Corner | Band, code | phase_step_agree_pct | freq_step_agree_pct | static phase (ps) | CPU (s) |
|---|---|---|---|---|---|
| tt | 6, 9 | 5.1 | 4.6 | -9.6 | 1044 |
| ss | 3, 15 | 3.4 | 7.1 | +15.8 | 1000 |

Both rows are met at both corners. The two records now part by at most 50 ps, in the first 20 cycles of the phase
step. On the same transistor records the model's parts were also taken out one at a time (scratch replay of the
comparison, model side only):

| Model | tt phase | tt frequency | ss phase | ss frequency |
|---|---|---|---|---|
| table every 0.1 V, DC currents (the first model) | 7.5 | 12.3 | 2.9 | 9.6 |
| table every 0.05 V, DC currents | 2.6 | 5.5 | 4.8 | 4.3 |
| table every 0.1 V, pulse charge | 10.8 | 15.1 | 1.0 | 2.7 |
| table every 0.05 V, pulse charge (the bench) | 5.1 | 4.6 | 3.4 | 7.1 |

The ring's drift was the main cause: on the mended ring the first model already meets both rows. The two model
changes bring the worst row from 12.3 to 7.1 %. Neither change helps at both corners by itself, since the finer
table and the pulse charge each move the loop gain and the static phase, which the first model had wrong in
opposite directions at tt.

## Attempt 3, the whole bench at three corners

With the ring table cut down for CPU time (model-ring-sweep.md) the loop bench was run again at every corner
(`signoff sim signoff/delmash.toml loop --corner C --out build/work/s10/loop_C`, schematic, three corners side by side):

| Corner | Band, code | phase_step_agree_pct | freq_step_agree_pct | static phase (ps) | CPU (s) |
|---|---|---|---|---|---|
| tt | 6, 9 | 6.5 | 2.8 | -9.8 | 1127 |
| ss | 3, 15 | 2.5 | 6.3 | +15.8 | 1151 |
| ff | 13, 7 | 4.5 | 13.5 | -12.6 | 1206 |

Both rows are met at every corner. ff's frequency step is the worst figure and was 13.4 % before the cut as well.

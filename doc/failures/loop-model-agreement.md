# Model and transistor loop part after the phase step

The loop bench compares the detector error of the transistor loop with the fitted model, cycle by cycle, over the
1 ns phase step and the 0.5 % frequency step at word 12 (`signoff sim signoff/delmash.toml loop --corner C`, schematic
blocks). The rows hold at ff and miss at tt and ss:

| Corner | Band, code | phase_step_agree_pct | freq_step_agree_pct |
|---|---|---|---|
| tt | 6, 9 | 11.2 | 26.3 |
| ss | 3, 15 | 27.2 | 52.5 |
| ff | 13, 7 | 13.2 | 14.1 |

At tt the two records stay within 25 ps for the first 20 cycles of the phase step. The model then overshoots to
about +170 ps where the transistors reach +75 ps, and the difference of about 100 ps is still there when the
frequency step comes, whose own rise of about 390 ps agrees within 10 ps. At ss the transistor loop stands at
about -80 ps from 0.4 us to the frequency step while the model overshoots to +190 ps.

Three causes were found at tt and ss, each with a run. The model reruns below reuse the records of an earlier tt
run of the same deck, which scored 10.9 and 25.4 %.

- The ring table has a point every 0.1 V, and the ring's gain falls steeply through the lock region. At tt the
  table gives 1.28 GHz/V at the lock point (0.829 V, band 6) against 1.39 to 1.41 GHz/V from the loop deck's own
  preset runs. Resampling the same table points with a monotone cubic at 0.025 V brings the tt figures to 9.7 and
  22.3 %; at ss it changes nothing.
- The pump's charge per unit of error depends on the direction. Over the first 20 cycles of the phase step, with
  down pulses of up to 1 ns, the filter charge of the transistor loop moves by 3.9 to 4.0 uA times the error
  against the 4.46 uA that the pump bench measures at DC, and the transistor loop settles at -18 ps of static
  phase where the model settles at 0.5 ps. A model with its down current 14 % lower and the resampled table
  scores 7.8 and 18.1 % at tt.
- The ring drifts upwards after it starts. With vctrl held by an ideal source, band 6 at tt runs at 1198.9 MHz at
  20 ns, 1200.3 MHz at 140 ns and 1201.7 MHz at 1 us, and band 3 at ss rises by 2.5 MHz over its first 100 ns.
  The bottom plates of the bank capacitors whose switches are off float, and every cycle that pulls them below
  ground charges them through the switch's junction, so the load they add falls slowly. The same happens after
  every band change of the sequencer. The transistor loop tracks the drift with a standing error, which is the
  -80 ps at ss, and the model has no such drift.

Not fixed yet. The ring needs a defined level on the bottom plate of an off bank capacitor (a pull-up to vdda
while its switch is off, for example) or the model a drift term. The model needs a finer ring table near the lock
point and the pump's charge per pulse for up and down pulses rather than its DC currents.

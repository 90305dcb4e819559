# Static phase of the pump bench and of the loop

The pump bench (benches/pump.sp, no mismatch, vctrl at 0.85 V, fb late positive) gives -1.0, +14.9 and -0.7 ps at
tt, ss and ff, and the transistor loop (`signoff sim signoff/delmash.toml loop --corner C`, the mean fb offset of its
last 20 reference cycles) gives -22.6, -28.7 and -13.6 ps (build/work/loop/run4_tt, run4_ss and run3_ff). The two
differ by 15 to 44 ps for three measured reasons, none of them an error of either bench.

## How it was separated

A scratch deck replays the last 20 reference cycles of each loop run (2.18 to 2.38 us) into the detector, the pump at
the loop's code, the bias cell and the filter started from the loop's vctrl and vc1, and integrates the charge into
vctrl in each cycle. Four variants were run: ideal 100 ps edges through 50 Ohm at the loop's own crossing times with
an ideal supply (A), the same with fb 10 ps later (for the slope), the loop's own ref and fb waveforms with the loop's
own vdda waveform (C), and each of the two changes alone. The loop's own net charge a cycle, from the slope of
C1 v(vc1) + C2 v(vctrl) over the same cycles, is -0.056, -0.236 and +0.008 fC at tt, ss and ff; variant C gives
-0.044, -0.238 and +0.019 fC, so the replay holds what sets the loop's error.

## The three parts

| Part (ps) | tt | ss | ff |
|---|---|---|---|
| Pump bench, code 14 at 0.85 V | -1.0 | +14.9 | -0.7 |
| The loop's code (9, 15, 7) and vctrl (0.83, 0.88, 0.90 V), ideal edges | -10.5 | +5.0 | -22.0 |
| Real ref and fb edges with the package's supply ripple | -2.3 | -12.7 | +4.9 |
| Net charge still flowing at the end of the run | -9.1 | -35.9 | +4.1 |
| Sum | -22.9 | -28.7 | -13.7 |
| Loop | -22.8 | -28.7 | -13.7 |

The charge at zero error depends on the pump code, not only on the current. At tt and 0.83 V, code 14 puts 0.008 fC
into vctrl a comparison and code 9 puts 0.060 fC, which is -12 ps at code 9's 4.9 uA of small-signal gain. The pump
bench measures the nominal code 14 alone, while the sequencer trims the loop to code 9 at tt, 15 at ss and 7 at ff.

The edges and the supply each move the loop by up to 13 ps, in opposite directions. At tt the real edges alone
move the net charge by +0.055 fC (-11 ps) and the supply ripple alone by -0.042 fC (+9 ps).

The loop is still ramping vctrl at 2.4 us. At tt and ss the ring drifts upwards after its start
(doc/failures/loop-model-agreement.md), so the loop takes vctrl down with a standing negative error, and the 0.5 %
frequency step at 0.6 us has not fully settled either. At ss the 23.6 nA of net current is 36 ps of error.

## What follows

The loop's static phase row should be read from a run whose ring does not drift and which has settled. The pump bench would match the loop better at the code
that the trim gives at each corner than at code 14, and the model bench now measures the pump at that code (the
zero-error charge of the pulse charge model: -10.9, +22.6 and -23.5 ps at tt, ss and ff with ideal edges).

## After the ring's mend

With the off bank switches held at voff (ring-bank-plate-drift.md), the loop bench gives a signed static phase of
-9.8, +15.8 and -12.6 ps at tt, ss and ff, and a phase drift over its last 500 ns of -7.0, -30.0 and -0.2 ps
(`signoff sim signoff/delmash.toml loop --corner C --out build/work/s10/loop_C`, schematic). Against the pump
bench's -1.0, +14.9 and -0.7 ps the two differ by 8.8, 0.9 and 11.9 ps, within the 15 ps that the review asked for
at every corner. At ss the loop is still moving by 30 ps over the last 500 ns, so its figure there is not a settled
one: R1 C1 is 0.46 us and the 0.5 % frequency step at 0.6 us has not died out by 2.4 us.

# vforce tap at 0.95 V weak at ss, -40 C and 1.71 V

The model bench at the slow and cold crossing (`signoff sim signoff/delmash.toml model --corner ss --at temp=-40`)
stopped while it measured the forcing ladder: "vforce tap 3: resistances 1.38e+05 and 1.67e+03 Ohm". The bench reads
each tap's Thevenin resistance onto vctrl and onto C1 from two operating points and refuses anything over 100 kOhm.
The 0.95 V tap, 0.90 V at a 1.71 V supply, reached vctrl through 138 kOhm. Its path onto C1 was 1.67 kOhm.

## Cause

The tap sits near mid-supply, where both transistors of the vctrl transmission gate have the least overdrive, and at
ss and -40 C their thresholds are at their highest. The gate onto vctrl was a standard nfet of 2 um and a pfet of
4 um, kept small to hold its leakage low in lock (vforce-leakage.md). With the nfet's source at 0.9 V its threshold
is near 0.8 V, about its whole gate drive.

## Fix

The vctrl gate is now an lvt nfet (W=4) from the middle of the C1 gate's lvt pair, so it is off with a negative vgs
in lock and its width no longer costs leakage (vforce-leakage-hot.md). The vforce bench now prints the resistance of
every tap onto vctrl and onto vc1 with the other node held at the tap's level (r055 to r115, rc055 to rc115, and the
worst of each as tap_kohm and tap_c1_kohm), the same measurement as the model bench's check.

| Tap resistance, ss, -40 C, 1.71 V (kOhm) | 0.55 V | 0.75 V | 0.85 V | 0.95 V | 1.15 V |
|---|---|---|---|---|---|
| Onto vctrl, commit 4759a58 | 1.0 | 3.3 | 15.2 | 138.3 | 13.2 |
| Onto vctrl, commit 37bb7a0 | 0.38 | 0.70 | 1.48 | 7.85 | 2.42 |
| Onto vc1, commit 4759a58 | 0.60 | 1.05 | 1.50 | 1.67 | 1.34 |
| Onto vc1, commit 37bb7a0 | 0.24 | 0.37 | 0.55 | 0.91 | 0.70 |

The figures are from the vforce bench on the schematic at that crossing (the rows of commit 4759a58 from a short deck
with the same measurement).

## Model bench at the crossing

The model bench at the crossing on commit 37bb7a0 (`signoff sim signoff/delmash.toml model --corner ss --at temp=-40
--at vdd=1.71`, schematic, cpu_s 449.7) now passes the forcing ladder (7847 Ohm onto vctrl and 914 Ohm onto vc1,
largest over the taps) and runs to its end. It first stopped because benches/lock_codes.txt had no range for the
crossing. The sequencer's mirror there locks words 6.00 to 12.00 with codes 4 to 8, which is now the crossing's line.

| Row | Figure | Limit |
|---|---|---|
| lock_time | 13.76 to 15.50 us | met, at most 20 |
| relock_time | 1.91 to 3.50 us | missed, at most 3 |
| bandwidth | 0 to 0.989 MHz | missed, 1 to 3 |
| phase_margin | -180 to 62.05 deg | missed, at least 50 |
| frac_spur | -28.38 dBc | missed, at most -40 |
| pulse_interpolation | 0.539 % | met, at most 3 |
| pulse_zero_interpolation | 3.43 ps | met, at most 5 |

The calibrated words cross over at 0.83 to 0.98 MHz. This tree has R1 halved but still the 0.5 uA pump unit, so fc
sits at about half its aim at every corner until the unit doubles. The 0 MHz and -180 deg entries are 13 direct changes
that hold no steady loop within their windows, and the 3.50 us relocks are three changes back inside a reach (from
6.0000 and near 6.77 in bands 1 and 2) that do not settle within their 3.5 us windows. None of these involves the forcing source, which the model takes as a Thevenin source.

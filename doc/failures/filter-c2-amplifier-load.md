# C2 sized without the pump amplifier's inputs

C2 was a 1.2 pF plate sized for the filter's pole at 7 MHz, but the pump's replica amplifier hangs its two input
gates (W 32, L 4, low-Vt NMOS and PMOS) on vctrl. An AC run at 1 MHz with the pump idle and its amplifier running
put 0.36 to 0.65 pF on vctrl at tt, largest at 0.35 V where the NMOS pair's tail leaves saturation and its gate
capacitance is no longer bootstrapped. vctrl then carried 1.56 to 1.85 pF and the pole fell to about 5 MHz.

The input pairs are now W 24, L 2 (NMOS) and W 48, L 2 (PMOS). The PMOS pair is the larger because it alone sets
the offset at the low end. Other pairs were tried in scratch AC and DC runs (schematic, pump idle, 16 mismatch samples):

| Pairs (W/L, NMOS and PMOS) | Load on vctrl at tt (pF) | Worst dump offset, 16 samples, 0.35 V (mV) |
|---|---|---|
| 32/4 and 32/4 (first) | 0.36 to 0.65 | 3.0 (ss) |
| 24/2 and 48/2 (kept) | 0.21 to 0.32 | 3.0 (tt), 3.1 (ss, ff) |
| 24/2 and 24/2 | 0.14 to 0.26 | 3.8 (tt), 3.7 (ss), 4.0 (ff) |
| 16/2 and 16/2 | 0.10 to 0.18 | 4.6 (tt), 4.3 (ss), 4.8 (ff) |
| 8/2 and 8/2 | 0.06 to 0.09 | 6.0 (ss) |

C2 is now one 21.4 x 21.4 um plate, 0.93 pF with its wire at tt. The measured load (benches/pump_amp.sp,
schematic, no mismatch) is:

| Corner | C2 with wire (pF) | Pump load, 0.35 V to vdd - 0.35 V (pF) | Total on vctrl (pF) |
|---|---|---|---|
| tt | 0.932 | 0.215 to 0.321 | 1.15 to 1.25 |
| ss | 1.048 | 0.213 to 0.311 | 1.26 to 1.36 |
| ff | 0.823 | 0.214 to 0.320 | 1.04 to 1.14 |

The spread at ss and ff is the MIM capacitor's own corner. The dump offset of the transient bench stays under
4.0 mV over 16 samples at every corner (doc/failures/pump-static-phase-mismatch.md). The offset costs static phase
at the low end, where each mV of dump offset moved the static phase by 12 ps at tt, so the smaller pairs were not
kept.

# Ring bank plates drifted after a switch turned off

Each ring stage node carries four MIM capacitors (2.4 to 19 fF) whose bottom plates go to vssa through NMOS switches. With the switch gate at 0 V, the plate of an off capacitor floated. A plate that opened while its node sat near mid-supply then dipped to about -0.45 V every cycle, and only the switch's subthreshold conduction near 0 V pumped it back, which takes microseconds (ring-bench-switch-history.md). The ring ran slow and drifted upwards after start-up and after every band change of the sequencer, which biased the band search and the trim counts and made the transistor loop part from the model (loop-model-agreement.md).

## Runs on the old bank

A 2 us run at tt (band 15 switched to band 0 at vctrl 0.85 V, schematic) gave 2.1322 GHz from 100 to 300 ns after the change and 2.1365 GHz from 1.5 to 2 us, against 2.1602 GHz for band 0 started from a supply ramp. The plate minimum of bit 3 rose only from -0.38 to -0.32 V over those 2 us. A comparison with the 1.5 to 2 us window therefore shows 0.2 % where the ring is still 1.1 % slow.

The ring bench's new drift check (below) on the old ring gave -1.16 % at tt, -1.38 % at ss and -1.02 % at ff.

## Candidates

Each of the following was weighed on the off-capacitance of one stage's bank, from a 1 GHz AC run with the plate held at its mean level (2.34 fF at tt for the old bank), or on a transient run of the ring.

| Candidate | Run | Result |
|---|---|---|
| Keeper from each plate to a mid level, on while its switch is off (nfet W=0.42 L=4 sharing the switch's drain, gate at vdda, mid level from a self-biased pair) | ring transient, tt, 0.85 V | band 0 ran at 1.52 to 1.65 GHz against 2.16 GHz, because a keeper strong enough for 50 ns loads the node through its channel |
| Any keeper or pseudo-resistor with a drain diffusion of its own on the plate (minimum nfet) | AC | off-capacitance 3.42 fF, 1.1 fF more, about 6 points of band 0's load |
| Transmission gate tying the plate to the stage node while off (minimum nfet and pfet) | AC | 9.42 fF, four times the old bank, because the plate's junctions load the node directly |
| Switch gate held at a low level above 0 V while off | ring transients at tt, ss and ff | chosen, see below |

A keeper that is weak because its gate sits near threshold conducts mostly one way, so it sets the plate's minimum rather than its mean and adds a device on the plate. The chosen fix gets the same effect from the switch that is already there.

## Fix

When its bit is low, each switch gate now sits at voff instead of 0 V. voff is the gate voltage of a replica of 16 minimum switches (M52) fed from pbias (M51, 0.4 uA at ss and vctrl 0.5 V to 3.2 uA at ff and 1.2 V), so it tracks the switch's threshold over process and temperature and scales with the ring current. An off switch then draws a small subthreshold current from its plate while the plate is above ground and conducts strongly whenever the plate dips below ground. The plate's minimum settles where the two balance, about 0.13 V below ground, whatever level the plate opened at. Two minimum inverters per bit drive each gate line between vdda and voff. The on state, the ports and the devices on the plates and stage nodes are unchanged.

| Device | Size | Function |
|---|---|---|
| M35, M36 (and three more pairs) | 0.42/0.15 | inverted bit |
| M37, M38 (and three more pairs) | 0.42/0.15 | gate line driver, vdda or voff |
| M51 | pfet 0.42/2, gate pbias | reference current for voff |
| M52 | nfet 6.72/0.15, nf=16, diode | replica of the minimum switch |

The added devices have about 3 um2 of gate. Their drawn area is estimated at 80 um2 from device pitches, 3 % of the ring's 2,500 um2 budget.

## Results

Schematic with wire loads, runs build/work/ringfix/ring3_* (ring bench), div_* (divider bench), tune_* (tuning bench) and exp/swf_* (band 15 to band 0 at vctrl 0.85 V).

| Figure | tt | ss | ff |
|---|---|---|---|
| switch_drift_pct, old ring | -1.16 | -1.38 | -1.02 |
| switch_drift_pct, new ring | 0.0005 | 0.004 | -0.006 |
| plate of bit 3 in steady state, V | -0.13 to 1.44 | -0.13 to 1.37 | -0.13 to 1.46 |
| plate minimum within 10 mV of its final level | 20 ns | 40 ns | 20 ns |
| frequency within 0.02 % of its final value | 60 ns | 60 ns | 60 ns |
| bank off-capacitance, old and new, fF | 2.34, 2.40 | 2.59, 2.70 | 2.08, 2.13 |
| share of band 0's load, old and new, % | 12.7, 13.0 | 13.6, 14.1 | 11.8, 12.4 |
| f_low_ghz | 0.319 | 0.310 | 0.358 |
| f_high_ghz | 2.464 | 1.841 | 3.362 |
| overlap_pct | 320.7 | 172.5 | 292.8 |
| band0_1v1_ghz | 2.414 | 1.811 | 3.292 |
| band0_1v2_ghz | 2.464 | 1.841 | 3.362 |
| divider wrong_moduli, retime setup and hold (ps), slips | 0, 184.5, 33.1, 0 | 0, 263.1, 37.9, 0 | 0, 122.3, 24.8, 0 |

Band 0's load comes from a straight-line fit of 1/f against the code at vctrl 0.85 V. With band 8 switched to band 7 at tt (bit 3 off, bits 0 to 2 on) the bit 3 plates settle in the same 20 ns. At ss and vctrl 0.5 V, the slowest case, the plates settle and the frequency comes within 0.02 % in 60 ns.

## Drift check

The ring bench runs band 15 from the supply ramp and drops all four bits at 20 ns, with vctrl at 0.85 V. It measures the frequency over about 30 ns of whole cycles from 120 ns, 100 ns after the change, and compares it with band 0 started from the supply ramp over the same cycles. The bench prints the signed difference as switch_drift_pct (negative is slow). The 1.5 to 2 us reference first considered costs 3 CPU minutes alone and reads the old ring's error five times too small. Both runs take 20 steps to a cycle, which reads band 0 about 0.4 % low at ff, and that error cancels to 0.006 % in the difference. A bound of ±0.1 % keeps the drift between the two trim counts below a third of one count of 256, against -1.0 to -1.4 % on the old ring.

The ring bench takes 124, 103 and 160 CPU seconds at tt, ss and ff. To make room, each band's stop time now allows 9 periods of the band before instead of 11, which still leaves 7 periods of the next band at its worst step (23 % at 0.5 V).

## Side effects

The ring bench's bands move by at most 0.4 % at tt and 0.3 % at ss, and run up to 1.1 % faster at ff and 0.85 V, because the plate leakage shortens the node's swing. Band 15, which has no off plate, is unchanged. At ff and vctrl 0.5 V the middle bands run up to 6.7 % faster (band 5, 0.916 against 0.858 GHz), where the starving current is smallest.

The frequency of band 0 depends on voff by 0.015 %/mV at ss and vctrl 0.5 V and 0.027 %/mV at ff and 1.2 V. The shot noise of the reference current on voff gives an estimated 0.5 ps rms for band 0 at ff above a 1 MHz loop bandwidth, small against the ring's 6 ps budget, but the noise bench must include voff when it is built.

From a supply ramp the plates rise with the supply and must come down by the subthreshold current alone, which takes about 100 ns at ss and vctrl 0.5 V. The ring and tuning benches measure band 0 at 0.5 V from 45 ns, so they can read it up to 0.7 % high at ss. On the chip the first band change comes after the sequencer's Start phase of 640 ns.

## Not run

Mismatch between a switch and the replica, the crossings, the noise bench, the loop and model benches with the new ring, and an extracted ring were not run. The ff tuning curves of bands 0 to 4 fall between vctrl 0.5 and 0.6 V on the old ring as well (ring-tuning-fold-ff.md).

# delmash datasheet

delmash generates 0.6 to 1.2 GHz from a 100 MHz reference on SKY130. The ring oscillator runs at the output
frequency and is retuned in 16 capacitor bands. A charge pump with a 6-bit current DAC sets the loop gain for each
band, and a TSPC flip-flop clocked by the ring retimes the divider output before the detector. This release contains
the analog core as transistors and the MASH 1-1 modulator as RTL. The sequencer, the register block and the loop
model are not built yet, so you drive the band, pump code and modulus bits of the core directly.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdda | 1.8 V, plus or minus 5 % |
| Temperature | -40 to 125 C |
| Reference | 100 MHz, 0.4 to 1.8 Vpp, sine or square, AC-coupled inside |
| Output | 0.6 to 1.2 GHz into 500 fF, from sky130_fd_sc_hd__clkbuf_16 |
| Word | 6.0 to 12.0 (modulus 5 to 14 with the MASH) |

## Ports of the analog core

The subcircuit `delmash_core` in `circuits/delmash.spice` has these ports.

| Port | Direction | Function |
|---|---|---|
| vdda, vssa | supply | Analog supply and ground |
| ref_in | in | Reference input |
| clk_out | out | Output clock |
| fb | out | Retimed divider output, the logic's clk_div |
| pfd_en | in | Detector enable; low holds both pump switches off |
| b0 to b3 | in | Ring band, a 1 adds bank capacitance; band 0 is fastest |
| icp0 to icp5 | in | Pump code, 0.5 uA a unit, nominal 14 |
| m0 to m3 | in | Divider modulus, 4 to 15 |
| force_en | in | Turns on the forcing ladder |
| s055, s075, s085, s095, s115 | in | One-hot tap of the forcing ladder onto vctrl and C1 |

## Results

The README's results table gives every row of the specification with its limit, corner and bench. The
characteristics below come from the same CI run (`.ci/run` on a clean clone of commit 8cf2b09), on the schematic netlists with estimated wire
loads. No block is drawn yet, so no figure comes from an extracted layout.

| Characteristic | tt | ss | ff | Bench |
|---|---|---|---|---|
| Band locking at 1.2 GHz | 6 | 3 | 12 | loop |
| vctrl in lock (V) | 0.827 | 0.873 | 0.860 | loop |
| Ring gain at lock (GHz/V) | 1.39 | 0.62 | 1.85 | loop |
| Band 0 at 1.2 V (GHz) | 2.46 | 1.84 | 3.34 | ring |
| Band 15 at 0.5 V (GHz) | 0.325 | 0.296 | 0.374 | ring |
| Pump reference ipump (uA, nominal 5) | 4.98 | 4.08 | 6.06 | bias |
| Pump unit current times R1 (mV, nominal 10) | 9.96 | 9.46 | 10.45 | bias |
| Ring and amplifier bias currents (uA, nominal 10) | 9.7 | 10.7 | 9.5 | bias |
| Bias supply current including its sinks (uA) | 43 | 44 | 45 | bias |
| Reference buffer duty, worst of 0.4 and 1.8 Vpp (%) | 51.1 | 48.3 | 52.7 | refbuf |
| Retimer setup margin (ps) | 212 | 291 | 151 | divider |
| Forcing ladder current while forcing (uA) | 382 | 311 | 472 | vforce |

The ring's gain spread over corners (0.6 to 1.6 times the frequency per volt near 0.85 V) is left to the pump trim, which belongs
to the sequencer and is not built yet. The loop bench runs with pump code 14 at every corner.

## Area

No block is drawn, so the area is not measured. The MIM capacitors of the schematics add up to about
12,000 um2 (sizes read from the netlists), of which the loop filter's C1 is 9,900 um2.

## What was run and what was not

Run, on the schematic at tt, ss and ff: every block bench of the README's table, the pump bench over 16 mismatch
samples, the transistor loop at word 12, the MASH 1-1 RTL bench in Icarus and Verilator with its Icarus reset test
and a Yosys synthesis check, and the unit tests of the measurement scripts. The bias, vforce and refbuf benches
were also run once at the crossings (ss at -40 C, ff at 125 C, ff at 1.71 V and 125 C for the bias), where
vforce leaks 3.3 nA onto vctrl at ff and 125 C (listed in `signoff/pending`).

Not run: any layout, DRC, LVS or extracted netlist; the loop at fractional words; the sequencer, counters,
watchdog, registers and their bench; the loop model and its agreement with the transistors; the noise budget; the
stock flow; the planted faults; the crossings of the ring, divider, pump and loop.

# delmash datasheet

delmash generates 0.6 to 1.2 GHz from a 100 MHz reference on SKY130. The ring oscillator runs at the output
frequency and is retuned in 16 capacitor bands. A charge pump with a 6-bit current DAC sets the loop gain for each
band, and a TSPC flip-flop clocked by the ring retimes the divider output before the detector. The calibration
logic finds the band, trims the pump code to the ring's measured gain, closes the loop and reports lock; software
writes the word over APB and a new word inside the band's reach relocks without a new calibration.

This release holds the analog core as transistors (xschem schematics and hand-written SPICE above them), with the
ring oscillator and its bank drawn and extracted, the logic as synthesisable SystemVerilog, and a real-number loop
model fitted to the blocks at each corner. The analog core
and the logic are not yet joined in one top netlist: the transistor loop bench drives band, code and modulus from
the bench, and the logic bench runs the logic RTL around the loop model.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdda | 1.8 V, plus or minus 5 % |
| Temperature | -40 to 125 C |
| Reference | 100 MHz, 0.4 to 1.8 Vpp, sine or square, AC-coupled inside |
| Output | 0.6 to 1.2 GHz into 500 fF, from sky130_fd_sc_hd__clkbuf_16 |
| Word | 6.0 to 12.0 (modulus 5 to 14 with the MASH 1-1) |
| Supply network assumed by the loop bench | 0.25 Ohm and 4 nH in series, 300 pF with 0.5 Ohm of decoupling on vdda (an estimate until the layout exists) |
| clk_div load assumed by the loop bench | sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__clkbuf_1 and 10 fF |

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

## Ports of the logic

`delmash_logic` in `rtl/delmash_logic.sv` holds the register block, the reference watchdog, the counters, the
sequencer and the MASH 1-1. clk_ref is the buffered reference and clk_div the retimed divider output (fb).

| Port | Direction | Function |
|---|---|---|
| clk_ref, clk_div, rst_n | in | Reference clock, divider clock, asynchronous reset (active low) |
| psel, penable, pwrite, paddr[3:0], pwdata[31:0] | in | APB access in the clk_ref domain |
| prdata[31:0], pready | out | APB read data and ready |
| band[3:0], icp[5:0], modulus[3:0] | out | Ring band, pump code and divider modulus to the core |
| pfd_en, force_en, force_sel[4:0] | out | Detector enable and forcing ladder control |
| div_restart | out | Divider restart, a pulse that clk_div ends |
| lock | out | Lock, cleared at once when the reference is lost |
| error | out | Any sticky error bit, or the reference lost |

## Registers

| Offset | Name | Bits | Reset | Function |
|---|---|---|---|---|
| 0x0 | WORD | [19:0] | 0xC0000 (12.0) | Word, 4 integer and 16 fraction bits; 6.0 to 12.0, anything else is refused with BAD_WORD and the old word kept |
| 0x4 | CTRL | [0] EN, [1] DITHER, [2] RECAL, [3] MANUAL | EN 1 | Enable, modulator dither, recalibrate (self-clearing), manual band and code |
| 0x8 | MANUAL | [3:0] BAND, [13:8] ICP | 0x0E08 | Band and pump code used while MANUAL is set |
| 0xC | STATUS | [0] LOCK, [1] BUSY, [2] REF_LOST, [3] NO_BAND, [4] TRIM_FAIL, [5] BAD_WORD, [6] NO_LOCK, [11:8] BAND, [17:12] ICP | 0 | Bits 2 to 6 are sticky and cleared by writing 1 |

A word written while BUSY waits and restarts calibration with it when the running one ends. A word written in
the Start step is taken at once. A word inside the band's reach (from the trim counts, ending a quarter of the trim
span short of the 0.95 V trim point above and reaching a quarter span below the 0.75 V point) is taken without a
new calibration; one outside it, or a walk of changes whose lock windows add up to 3 counts of slip, recalibrates.

## Calibration sequence

Cycles of clk_ref at 100 MHz, from the sequencer's parameters (`rtl/sequencer.sv`).

| Step | Cycles | What it does |
|---|---|---|
| Start | 64 | The forcing ladder holds vctrl and C1 at 0.85 V, the detector is off; band 8 |
| Search | 4 x 86 | Binary search over the 16 bands, MSB first, counting clk_div in 64-cycle windows at the requested word |
| Nearest | 86 | Counts the neighbouring band and keeps the nearer one |
| Recount | 102 | At band 0 or 15 only, counts it at 1.15 or 0.55 V; NO_BAND if the word is still out of reach |
| Trim | 2 x 294 | Counts the chosen band at 0.75 and 0.95 V in 256-cycle windows |
| Arithmetic | 41 + code | Pump code round(K_TRIM / (c2 - c1)) with K_TRIM 504, clamped to 1..63, and the band's reach; if c2 - c1 is not positive, TRIM_FAIL and the nominal code 14 |
| Close | 16 | vctrl still forced; at its end the ladder lets go, the detector turns on and div_restart pulses |
| Lock | at least 261 | LOCK after 4 clean 64-cycle windows |

A calibration whose LOCK does not come within 16 windows, or that a slip ends within 15 windows of LOCK, runs
again; a second one in a row stops with NO_LOCK. With MANUAL set, Start goes straight to Close with the MANUAL
band and code. A lost reference (no change of the clk_ref Gray count seen in clk_div for 32 cycles) clears LOCK at
once, sets REF_LOST and the error pin, and holds until the reference returns; then calibration starts again.

Calibration takes 14.0 to 16.7 us from reset release to LOCK over the words and corners (model bench, below).

## Results

The README's results table gives every row of the specification with its limit, unit, corner and bench. The
characteristics below come from the same CI run (`.ci/run` on a clean clone of commit 0f1989b). The ring, divider,
model and loop benches simulate the extracted ring with the other blocks as schematics; the pump, bias and vforce
benches simulate schematics.

| Characteristic | tt | ss | ff | Bench |
|---|---|---|---|---|
| Band and pump code chosen at word 12 | 3, 9 | 0, 15 | 9, 7 | model |
| vctrl in lock at word 12 (V) | 0.821 | 0.787 | 0.879 | model |
| Ring gain at lock, word 12 (GHz/V) | 1.44 | 0.85 | 1.70 | model |
| Loop bandwidth and phase margin at word 12 (MHz, deg) | 1.62, 63.4 | 1.49, 63.4 | 1.62, 62.1 | model |
| Bandwidth over words 6.00 to 12.00 and reach edges (MHz) | 1.30 to 2.40 | 1.31 to 2.31 | 1.27 to 2.39 | model |
| Phase margin with the pump forced to fc 3 MHz (deg) | 59.5 | 55.7 | 61.9 | model |
| Lock time from reset release, worst word (us) | 14.19 | 14.15 | 16.67 | model |
| Relock after a 2 % change within a band, worst (us) | 1.21 | 1.58 | 0.93 | model |
| Capacitance that pump and vforce add to vctrl (pF) | 0.23 to 0.34 | 0.23 to 0.33 | 0.23 to 0.34 | model |
| C2 with its loads (pF) | 1.19 | 1.31 | 1.08 | model |
| Detector reset pulse, as the model measures it (ps) | 134 | 172 | 98 | model |
| Detector reset pulse, pump bench sample 1 (ps) | 194 | 247 | 144 | pump |
| Pump charge at zero error, code of word 12 (fC a comparison, ps) | +0.047, -10.4 | -0.069, +11.3 | +0.109, -25.4 | model |
| Static phase of the transistor loop, fb late positive (ps) | -9.8 | +9.9 | -17.5 | loop |
| Phase drift over the loop's last 500 ns (ps) | -7.4 | -25.0 | +3.1 | loop |
| Reference spur (dBc) | -43.0 | -42.0 | -43.2 | loop |
| Supply power at 1.2 GHz (mW) | 3.47 | 2.79 | 4.19 | loop |
| Output duty cycle (%) | 48.4 | 53.0 | 45.04 | loop |
| Band 0 at 1.1 and 1.2 V (GHz) | 1.76, 1.81 | 1.37, 1.40 | 2.32, 2.39 | ring |
| Slowest band at 0.5 V (GHz) | 0.293 | 0.289 | 0.327 | ring |
| Retimer setup and hold margin, worst modulus (ps) | 331, 29.9 | 436, 34.1 | 235, 27.5 | divider |
| Pump unit current times R1 (mV, nominal 10) | 9.96 | 9.46 | 10.45 | bias |
| vforce settling to 1 mV (ns) | 172 | 226 | 128 | vforce |

At ss the loop still moves 25 ps over its last 500 ns after the 0.5 % reference step, so its static phase there
is not a settled figure (doc/failures/loop-static-phase-fl2.md). At ff, words 6.0 to 6.5 lock in band 15 below its
reach, so a 2 % change there recalibrates (about 14 us) instead of relocking (signoff/pending, model_ff_low_words).
The fractional spur near an integer word with dither off is -34.8, -36.7 and -33.1 dBc, a stretch row missed at
every corner; the pump's up and down pulse charges differ near zero error, which folds the modulator's phase into
tones (doc/failures/loop-model-agreement.md).

## Ring layout

The ring oscillator with its bank, its bank drivers and its bias mirror is the one drawn block (`layout/ring.tcl`,
Magic, `doc/ring_layout.png`). The three stages stand in a row with their banks below them, one switch under each
capacitor's bottom plate tab and the select lines between, and the drivers and the bias mirror stand at the left
end. It passes Magic's full rules and the kit's KLayout deck with no error, and netgen matches it to
`circuits/ring.sch`. Every bench of `signoff/delmash.toml` simulates its extracted netlist (capacitance only).

| Figure | Value |
|---|---|
| Size and area | 75.2 x 26.0 um, 1,954 um2 |
| Wiring capacitance, whole cell | 238 fF |
| Wiring capacitance on p1, p2, p3 | 10.9, 10.9, 14.4 fF |
| Wiring capacitance on the bank switch nodes, bits 0 to 3 | 1.5, 1.8, 2.3, 3.2 fF |

The area and the whole cell's wiring are signoff's figures (ring.area_um2, ring.wiring_fF) from the CI run named
under Results, in `signoff/delmash_ring.toml`. The node figures add up every capacitor on the net in the extracted netlist of `signoff extract
signoff/delmash_ring.toml ring`, couplings to other nets included.

Extraction slows the ring to about half its schematic speed. Band 0 of the schematic (no wire loads, no fixed
unit) and of the extracted ring, from `signoff sim signoff/delmash.toml ring --corner X`, with `--schematic` for the
schematic:

| Band 0 (GHz) | tt | ss | ff |
|---|---|---|---|
| Schematic, vctrl 1.1 and 1.2 V | 3.378, 3.425 | 2.616, 2.644 | 4.478, 4.535 |
| Extracted, vctrl 1.1 and 1.2 V | 1.757, 1.805 | 1.367, 1.395 | 2.317, 2.389 |

## Area

The ring's layout is 1,954 um2. No other block is drawn. The MIM capacitors of the other schematics add up to about
11,770 um2 (sizes read from the netlists), of which the loop filter's C1 is 9,900 um2. The logic maps to 1,490 cells
of sky130_fd_sc_hd and 15,348 um2 of cell area before placement (Yosys `stat -liberty` at tt, `make -C tests/rtl
synth_logic`), above the plan's 10,000 um2 (doc/failures/logic-area.md, listed in `signoff/pending`).

## What was run and what was not

Run in the CI run of commit 0f1989b: the ring, divider, model and loop benches on the extracted ring and the bias,
refbuf, vforce, pump (16 mismatch samples) and pump_amp benches on the schematic, at tt, ss and ff; the logic bench
once (41 cases around the model with the typical parameters, and the Icarus reset test of the whole logic); DRC,
LVS and extraction of the ring and its range_high on the extracted ring alone (`signoff/delmash_ring.toml`); the
four planted faults, all caught (band_search_reversed fails logic_failures with 49 failed checks, pump_mirror_half
fails bandwidth with 0.713 MHz at ss, bank_switch_off fails band_overlap at every corner, bank_via_missing fails
lvs); the unit tests of the scripts and the model, the RTL benches of every logic block in Icarus and Verilator, and
the Yosys mapping of the logic to sky130_fd_sc_hd with no latch. The ring bench on the extracted ring was also run
at the crossings ss and -40 C and ff and 125 C (`signoff sim signoff/delmash.toml ring --corner C --at temp=T`),
where every ring row holds (range_low 0.556 GHz at ff and 125 C), and the bias, vforce and refbuf benches at the
same crossings in earlier runs on the schematic.

Not run: a layout of any block but the ring; the analog core and the logic in one netlist; the transistor loop at
fractional words or with the logic (the model covers both); the noise budget and jitter; the stock flow (routing,
setup and hold); the crossings of the divider, pump, model and loop; the tuning bench in CI, which no row uses (it
draws doc/ring_tuning.png, from `signoff sim signoff/delmash.toml tuning --corner tt` on the extracted ring).

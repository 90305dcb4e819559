# delmash datasheet

delmash generates 0.6 to 1.2 GHz from a 100 MHz reference on SKY130. The ring oscillator runs at the output
frequency and is retuned in 16 capacitor bands. A charge pump with a 6-bit current DAC sets the loop gain for each
band, and a TSPC flip-flop clocked by the ring retimes the divider output before the detector. The calibration
logic finds the band, trims the pump code to the ring's measured gain, closes the loop and reports lock; software
writes the word over APB and a new word inside the band's reach relocks without a new calibration.

This release holds the analog core as transistors (xschem schematics and hand-written SPICE above them), with the
ring oscillator and its bank drawn and extracted, the logic as synthesisable SystemVerilog, and a real-number loop
model fitted to the blocks at each corner. The top level (`circuits/delmash_top.spice`) joins the analog core and the
logic, which runs in ngspice as a d_cosim model of the RTL compiled by Icarus. The transistor loop bench drives band,
code and modulus from the bench, the logic bench runs the logic RTL around the loop model, and the top bench runs the
top level on transistors from reset to LOCK at tt.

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
| clk_ref | out | Buffered reference, the logic's clk_ref |
| fb | out | Retimed divider output, the logic's clk_div |
| div_restart | in | Divider restart; a rising edge restarts the divider's count |
| pfd_en | in | Detector enable; low holds both pump switches off |
| b0 to b3 | in | Ring band, a 1 adds bank capacitance; band 0 is fastest |
| icp0 to icp5 | in | Pump code, 1.0 uA a unit, nominal 14 |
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
the Start step is taken at once. A word inside the band's reach (from the trim counts, a quarter of the trim span below
the 0.75 V count to a quarter above the 0.95 V count, so vctrl 0.70 to 1.00 V) is taken without a new calibration,
with the pump code scaled with the word and LOCK qualified again over four clean windows; one outside it, or a walk of changes whose lock windows add up to 3 counts of slip, recalibrates.

## Calibration sequence

Cycles of clk_ref at 100 MHz, from the sequencer's parameters (`rtl/sequencer.sv`). The Arithmetic step's length
varies with the counts and the word; its range is what `tests/rtl/sequencer_tb.sv` showed over its 44 visits of the
step, read with a state monitor that is not in the tree.

| Step | Cycles | What it does |
|---|---|---|
| Start | 32 | The forcing ladder holds vctrl and C1 at 0.85 V, the detector is off; band 8 |
| Search | 4 x 86 | Binary search over the 16 bands, MSB first, counting clk_div in 64-cycle windows at the requested word |
| Nearest | 86 | Counts the neighbouring band and keeps the nearer one |
| Recount | 102 | At band 0 or 15 only, counts it at 1.15 or 0.55 V; NO_BAND if the word is still out of reach |
| Trim | 2 x 294 | Counts the chosen band at 0.75 and 0.95 V in 256-cycle windows |
| Arithmetic | 1 to 47 (sequencer unit bench) | Pump code round(K_TRIM / (c2 - c1)) with K_TRIM 576, clamped to 1..63, and the band's reach; if c2 - c1 is not positive, TRIM_FAIL and the nominal code 14. A reach that misses the word plus or minus 2 % moves once to the next band and trims again |
| Close | 16 | vctrl still forced; at its end the ladder lets go, the detector turns on and div_restart pulses |
| Lock | at least 261 | LOCK after 4 clean 64-cycle windows |

A calibration whose LOCK does not come within 16 windows, or that a slip ends within 15 windows of LOCK, runs again;
a second one in a row stops with NO_LOCK. A slip after that starts a new calibration too. A band calibrated near
-40 C may not hold lock at the upper words once the die reaches 125 C. The loop then slips, LOCK falls and calibration
runs again, so LOCK stays low for a whole calibration while the search moves clk_out through the bands. With MANUAL
set, Start goes straight to Close with the MANUAL band and code. A lost reference (no change of the clk_ref Gray
count seen in clk_div for 32 cycles) clears LOCK at once, sets REF_LOST and the error pin, and holds until the
reference returns; then calibration starts again.

Calibration takes 13.7 to 15.8 us from reset release to LOCK over the words and corners (model bench and word sweep,
below). A word taken inside the reach scales the code as round(K_TRIM x word / (calibrated word x (c2 - c1))).

## Divider restart

At the end of Close the logic pulses div_restart for one clk_ref cycle. The divider synchronises the rising edge to
its input clock and holds for 16 input cycles, stopping its first cell at the end of a cycle, and at the next input
edge it counts a fresh cycle of the registered modulus, so the first fb edge follows the reference by a known count.
The hold ends by itself, so a restart left high never stops clk_div. About 20 ring cycles pass from the restart's
edge to the first counted edge. The divider bench
restarts the divider twice and then holds the restart high, and every first cycle counted the registered modulus at
tt, ss and ff (`signoff sim signoff/delmash.toml divider --corner C`, restart_errors 0 andwrong_moduli 0).

## Top level

`delmash_top` in `circuits/delmash_top.spice` has the plan's ports: vdda, vssa, vccd and vssd, ref_in, clk_out,
rst_n, the APB port (psel, penable, pwrite, paddr0 to paddr3, pwdata0 to pwdata31, prdata0 to prdata31, pready),
lock and error. The logic is `delmash_logic` compiled by Icarus (`make cosim`) behind ngspice's digital bridges.
clk_ref and clk_div each drive a sky130_fd_sc_hd__clkbuf_1 with 10 fF of route before the bridge, each APB input
carries the 2.40 fF of a sky130_fd_sc_hd__buf_4 input, and every control into the core, lock and error go through a
sky130_fd_sc_hd__buf_2.

The top bench (`make top`, `signoff sim signoff/delmash_top.toml top --corner tt`) starts the logic in MANUAL at word 9.5
with band 7 and code 8, the calibration's choice at tt in `doc/word_sweep.md`, and vctrl at 0.904 V, and runs until
the LOCK pin rises or 5 us have passed; the row top_lock judges the LOCK pin. In run topdiag (the bench's deck and
netlist of the commit that carries this datasheet, with the logic compiled with $display lines of its window results
and the stop at 3.6 us) reset was released at 54.05 ns, Close ended at 651.5 ns, the divider's first cycle after the
restart counted modulus 10 with fb 4.02 ns after clk_ref, the lock qualifier read windows of 63, 64, 65 and 64
clk_div cycles, and the LOCK pin rose 3.217 us after reset release. Over the 259 divider cycles after Close the MASH
drove 130 cycles of 9 and 129 of 10 (mean 9.4981, -203 ppm, inside the 813 ppm that a MASH 1-1 can leave over 259
cycles). ngspice took 45.3 CPU minutes, against the plan's 25 (signoff/pending, bench_cpu). A restart of TSPC flops (commit 92b865d) gave LOCK at the same 3.217 us in 46.0 CPU minutes, and was taken out again (doc/failures/divider-restart-tspc-operating-point.md). In run top_tt, before the
logic's bridges had one threshold, a clock edge that a time step left inside their 20 mV band clocked the logic
twice, and the LOCK pin stayed low for 5 us (doc/failures/top-lock-pin.md). Run top5, on the divider whose first-cell
bit came from a dfxbp_1, had raised LOCK at 3.157 us with the same bridges.

## Results

The README's results table gives every row of the specification with its limit, unit, corner and bench. The
characteristics below come from `signoff sim signoff/delmash.toml BENCH --corner C` runs, which simulate the
extracted ring with the other blocks as schematics. The bandwidth, phase margin, lock, relock, C2, detector reset
and middle code rows are from runs model_tt, model_ss and model_ff on the merged pump, vforce and noise sources; the
other model rows (band, code, vctrl, gain and fc at word 12, and the pulse tables' static phase) are from the model
bench on the design before the pump's unit doubled, which leaves the ring and the codes as they were. The static
phase with mismatch is from the pump bench on commit 05579bf, the unit current times R1 from the bias bench there,
the vforce settling from commit 37bb7a0, and the retimer margins from the divider bench on commit 098809a. The ring
rows are from runs on the design of commit 098809a, whose ring did not change since, and the loop rows at tt from a
run on commit aae8f68 (run loop_tt) and at ss and ff from runs on commit 098809a, before the divider had its restart
and before the pump's unit doubled.

| Characteristic | tt | ss | ff | Bench |
|---|---|---|---|---|
| Band and pump code chosen at word 12 | 4, 9 | 2, 16 | 8, 7 | model |
| vctrl in lock at word 12 (V) | 0.861 | 0.876 | 0.880 | model |
| Ring gain at lock, word 12 (GHz/V) | 1.47 | 0.84 | 1.81 | model |
| Loop bandwidth (fc, the unity-gain frequency of the open loop) and phase margin at word 12 (MHz, deg) | 1.65, 63.4 | 1.57, 63.2 | 1.72, 62.5 | model |
| fc over calibrations, 2 % changes and reach ends (MHz) | 1.25 to 1.92 | 1.12 to 1.91 | 1.33 to 2.04 | model |
| Phase margin with the pump forced to fc 3 MHz (deg) | 59.5 | 55.5 | 62.1 | model |
| Lock time from reset release, worst word (us) | 13.82 | 13.82 | 15.83 | model |
| Relock after a 2 % change, worst, every change counted (us) | 1.20 | 1.64 | 0.94 | model |
| Capacitance that pump and vforce add to vctrl (pF) | 0.23 to 0.34 | 0.23 to 0.33 | 0.23 to 0.34 | model |
| C2 with its loads (pF) | 2.39 | 2.65 | 2.13 | model |
| Detector reset pulse, as the model measures it (ps) | 180 | 229 | 140 | model |
| Detector reset pulse, pump bench sample 1 (ps) | 194 | 247 | 144 | pump |
| Lock code range, every word calibrated or changed inside its reach | 5 to 10 | 8 to 17 | 4 to 8 | benches/lock_codes.txt |
| Static phase from the pulse tables at the range's low, middle and high code (ps) | -42.5, -21.0, -8.2 | -1.0, +14.0, +22.5 | -80.1, -39.5, -24.6 | model |
| Middle code's pulse table against its interpolation from the ends: worst pulse charge (%), zero error (ps) | 1.53, 1.68 | 1.47, 0.10 | 0.64, 3.37 | model |
| Static phase of detector and pump, worst of 16 mismatch samples at the range's low and high code (ps) | 82.3, 83.4 | 85.3, 79.5 | 94.9, 44.5 | pump |
| Static phase of the transistor loop, fb late positive (ps) | -15.8 | +24.1 | -13.2 | loop |
| Phase drift over the loop's last 500 ns (ps) | -7.0 | -23.8 | +11.9 | loop |
| Reference spur (dBc) | -42.5 | -41.7 | -42.7 | loop |
| Supply power at 1.2 GHz (mW) | 3.97 | 2.97 | 4.32 | loop |
| Output duty cycle (%) | 48.5 | 53.0 | 45.1 | loop |
| Band 0 at 1.0 and 1.1 V (GHz) | 1.988, 2.092 | 1.606, 1.658 | 2.496, 2.664 | ring |
| Band 15 at 0.70 V (GHz) | 0.422 | 0.366 | 0.537 | ring |
| Band 0 over band 15 at 0.85 V | 3.03 | 3.20 | 2.82 | ring |
| Gain over the reach, 0.70 to 1.00 V, bands 0 to 15 (f per volt) | 0.81 to 1.73 | 0.54 to 1.28 | 0.70 to 1.96 | ring |
| Retimer setup and hold margin, worst modulus (ps) | 232.6, 28.4 | 303.8, 42.7 | 172.8, 27.8 | divider |
| Pump unit current times R1 (mV, nominal 10) | 9.95 | 9.45 | 10.45 | bias |
| vforce settling to 1 mV (ns) | 187.3 | 252.5 | 135.9 | vforce |

Over words 6.00 to 12.00 in steps of 0.1 (`make sweep`, `doc/word_sweep.md`), no 2 % change recalibrates at any
corner, the worst relock is 1.24, 1.69 and 1.00 us at tt, ss and ff, and fc at the calibrated words is 1.48 to
2.06 MHz, above the 1.3 MHz aimed for (signoff/pending, trim_bandwidth). At ss the loop still moves 24 ps over its last
500 ns after the 0.5 % reference step, so its static phase there is not a settled figure
(doc/failures/loop-static-phase-fl2.md). The fractional spur near an integer word with dither off is -33.0, -33.9
and -33.5 dBc in that sweep, which ran the pump on its DC currents at every code but word 12's. With the pulse
tables at the lock codes the model bench gives -31.4, -26.1 and -32.8 dBc, a stretch row missed at every corner;
the pump's up and down pulse charges differ near zero error, which folds the modulator's phase into tones
(doc/failures/loop-model-agreement.md).

At the crossings (ss at -40 C and 1.71 V, slow and cold; ff at 125 C and 1.71 V, fast and hot at low supply) the
figures below come from `signoff sim signoff/delmash.toml BENCH --corner C --at temp=T --at vdd=1.71` runs on the
commits named. `make crossings` writes every bench's figures there, and with the passives against the transistors, to
doc/crossings.md (run on commit 6831ccd). That run adds these misses: static phase with mismatch 142.1 ps cold and
125.7 ps at ff with high passives, against 120; hot, relock 13.64 us and bandwidth up to 3.26 MHz at the words that lock
below band 15's reach; with the passives swapped, lock codes outside the sequencer's ranges at ss and ff, and at ff with
high passives a band overlap of -10.3 % and 3 wrong moduli at a 2.64 GHz ring. The noise bench stopped at both
crossings (signoff/pending, crossings).

| Crossing | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|
| Lock code range (sequencer's mirror) | 4 to 8 | 7 to 16 |
| Ring: band 15 at 0.70 V (GHz) | 0.230 (commit 098809a) | 0.695, range_low missed (commit 098809a) |
| vforce: settling (ns), tap at 0.95 V (kOhm), leak onto vctrl (nA) | 261.4, 7.85, 0.006 | 149.2, 1.41, 0.124 |
| Pump, 16 samples: worst static phase (ps), worst dump offset (mV) | 142.1, 4.67 (commit 6831ccd) | 55.8, 3.37 (commit 6831ccd) |
| Divider: wrong moduli, restart errors, retimer setup and hold (ps) | 0, 0, 314.6, 50.0 (commit 6831ccd) | 0, 0, 214.7, 28.4 (commit 6831ccd) |

The vforce figures are from commit 37bb7a0. At ff, 125 C, at 1.71 V and at 1.89 V, the ring misses range_low, since
the bias cell's current and the low Vt V-to-I both rise with temperature. More of the low words are affected at 1.89 V
than at 1.71 V. Words 6.00 to 6.13 lock below band 15's reach at 1.71 V, and every word below 7.81 does at 1.89 V, so
every 2 % change from them recalibrates (signoff/pending, ring_range_ff_hot). At 1.89 V band 15 runs 0.731 GHz at
vctrl 0.70 V and the worst relock takes 14.88 us. The same ring run reads a band overlap of -21.7 % between bands 0
and 1, which no word uses there. The 1.89 V figures are from the ring and model benches at ff, 125 C, 1.89 V on commit
6e91ad2 (extracted ring, other blocks as schematics). The ring's two-path bias is the fix.

## Jitter

Integrated jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a
transient. The noise bench (`benches/noise.py`, `signoff sim signoff/delmash.toml noise --corner tt`) takes the ring's
impulse sensitivity from charge kicks in one transient at each band and vctrl level it needs, and device noise from
`.noise` at ten points a decade from 10 kHz to 100 MHz at the cycle's bias points. The bias lines (the bias cell's
iring, the ring's own nbias and pbias mirror chain, and the bank switches' off level voff) go through the ring's
measured sensitivity to each line. Every other source goes through the fitted loop, and the phase noise converts to
jitter by L(f) = Sphi/2 and S_x = Sphi/(4 pi^2 nu0^2), integrated from 10 kHz to 50 MHz.

The row is judged at its worst case. Besides the four calibrated words, the bench searches the reaches of the bands
that calibrate words under 7 (bands 12 to 14 at tt), with the code scaled to the word as the sequencer scales it and
each trim count one clk_div edge either way, and judges both reach ends, each band's lowest crossover and the highest
crossover of the low words. Each case is taken at its own word and at the fractions k/64, with the modulator's own
sequence (a bit-true model of rtl/mash11.sv, matched against the RTL in `make test`) at its reset setting, dither off,
and a Hann window. The pump's mismatch folds the modulator's phase through the measured pulse tables.

The figures below are from run noise_tt on the merged pump, vforce and noise sources (extracted ring, other blocks as
schematics, 8.1 CPU minutes).

| Case | Band, code | vctrl (V) | fc (MHz) | At its own word (ps) | At its worst fraction (ps) |
|---|---|---|---|---|---|
| Word 6 + 1/64, calibrated | 14, 6 | 0.838 | 1.61 | 55.1 | 58.4 (3/8) |
| Word 6.5, calibrated | 13, 7 | 0.852 | 1.76 | 45.6 | 56.5 (3/8) |
| Word 11.5, calibrated | 4, 9 | 0.828 | 1.74 | 33.9 | |
| Word 12 - 1/64, calibrated | 4, 9 | 0.860 | 1.61 | 35.4 | |
| Word 6.00 taken directly, reach low end of band 12 | 12, 6 | 0.779 | 1.81 | 51.4 | 62.9 (3/8) |
| Word 6.00 taken directly, reach low end of band 13 | 13, 6 | 0.808 | 1.72 | 51.3 | 61.6 (3/8) |
| Lowest crossover, word 8.461 in band 12 | 12, 8 | 1.008 | 1.25 | 37.0 | 39.0 (3/8) |
| Highest crossover of the low words, word 6.398 | 12, 7 | 0.812 | 1.93 | 53.3 | 60.7 |

The worst case reads 62.9 ps against the 35 ps limit (56.6 ps with dither on), and it is a reach low end, not the
lowest crossover, because the ring's bias terms are largest where the starving current is least.

| Source at the worst case | ps rms | Share of the variance |
|---|---|---|
| Ring's nbias and pbias mirror chain | 38.0 | 36.5 % |
| MASH 1-1, dither off, fraction 3/8 | 36.3 | 33.2 % |
| Bias cell, through the ring's current sensitivity | 33.4 | 28.2 % |
| Ring stage devices | 8.4 | 1.8 % |
| Filter R1 | 3.8 | 0.4 % |
| Pump, folding, voff, reference buffer, retimer | 0.8, 0.2, 0.3, 0.3, 0.1 | under 0.1 % |

The white-noise formula for a dithered MASH 1-1 would give 23.5 ps through the same loop, against 36.3 ps from the
undithered sequence. Flicker in the ring's nbias diode, which the 1 to 8 mirror copies into every starving device,
and in the bias cell's devices that set iring, is the larger part, and the loop suppresses it only well below fc
(doc/failures/jitter-ring-bias-flicker.md, jitter-worst-case.md). `doc/phase_noise.png` is from the bench's earlier
run (run13), before the worst-case search.

## Ring layout

The ring oscillator with its bank, its bank drivers and its bias mirror is the one drawn block (`layout/ring.tcl`,
Magic, `doc/ring_layout.png`). The three stages stand in a row with their banks below them, one switch under each
capacitor's bottom plate tab and the select lines between, and the drivers and the bias mirror stand at the left
end. `signoff run signoff/delmash_ring.toml` passes it (Magic's full rules and the kit's KLayout deck with no error,
netgen matching it to `circuits/ring.sch`, and its planted fault caught), and every bench of
`signoff/delmash.toml` simulates its extracted netlist (capacitance only).

| Figure | Value |
|---|---|
| Size and area | 92.2 x 27.8 um, 2,564 um2 |
| Wiring capacitance, whole cell | 291 fF |
| Wiring capacitance on p1, p2, p3 | 11.6, 11.4, 14.4 fF |
| Wiring capacitance on the bank switch nodes of p1, bits 0 to 3 | 1.0, 1.4, 2.1, 3.6 fF |
| Bank off-capacitance, share of band 0's load at tt, ss, ff (AC run of the ring bench) | 22.6, 26.4, 21.3 % |

The area and the whole cell's wiring are signoff's figures (ring.area_um2, ring.wiring_fF) from `signoff run
signoff/delmash_ring.toml` on commit 098809a. The node figures add up every capacitor on the net in the extracted
netlist of `signoff extract signoff/delmash_ring.toml ring`, couplings to other nets included.

Extraction slows the ring to about two thirds of its schematic speed. Band 0 of the schematic (no wire loads) and
of the extracted ring, from `signoff sim signoff/delmash.toml ring --corner X`, with `--schematic` for the
schematic:

| Band 0 (GHz) | tt | ss | ff |
|---|---|---|---|
| Schematic, vctrl 1.0 and 1.1 V | 3.056, 3.159 | 2.464, 2.516 | 3.885, 4.057 |
| Extracted, vctrl 1.0 and 1.1 V | 1.988, 2.092 | 1.606, 1.658 | 2.496, 2.664 |

## Logic implementation

The stock OpenROAD flow (`benches/flow.py` with `flow/config.mk` and `flow/constraint.sdc`, `signoff sim
signoff/delmash.toml flow`) places and routes `delmash_logic` on sky130_fd_sc_hd. Timing is judged at the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5 % derate, clk_ref at 10 ns and clk_div at 4 ns as
asynchronous clocks. The figures are from run2 of the flow bench on the working tree after commit 1e9704c, after
detailed routing and OpenRCX extraction.

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack (ns) | 0.103 | 1.605 |
| Worst hold slack (ns) | 0.136 | 0.099 |
| Routing violations and open nets | 0 | |
| Cells, placed | 3,158 | |
| Cell area, placed (um2) | 23,794 | |
| Core area at 60 % utilisation (um2) | 34,628 | |
| Power in lock, both clocks at 100 MHz, input activity 0.1 (mW) | 4.54 | 6.60 |

At tt the same activity gives 5.70 mW, of which the clock tree takes 1.69 mW. The power is not in the loop bench's
power figure. The crossings between clk_ref and clk_div are not timed (doc/failures/flow-crossing-bound.md).

## Area

| Part | Area (um2) | Source |
|---|---|---|
| Ring, drawn | 2,564 | layout (`signoff run signoff/delmash_ring.toml`) |
| Loop filter, C1 and C2 | 20,849 | drawn W x L of circuits/filter.sch: C1 22 plates of 30 x 30 um (19,800), C2 2 plates of 22.9 x 22.9 um (1,049); R1 adds 2.8 um2 of resistor body, contact heads not counted |
| MIM capacitors of the other schematics | about 1,410 | sizes read from the netlists |
| Logic, placed cells | 23,794 | flow bench (core 34,628 at 60 % utilisation) |
| vdda decoupling, 300 pF as the loop bench assumes it | about 37,000 | as thin-oxide MOS capacitance |

No block but the ring is drawn. The placed logic is 2.4 times the plan's estimate of 10,000 um2
(doc/failures/logic-area.md), and the decoupling behind the loop bench's spur and supply figures is larger than every
other part together.

## What was run and what was not

Run on the merged pump, vforce and noise sources of the commit that carries this datasheet: the model bench at tt,
ss and ff (runs model_tt, model_ss and model_ff, and `make cases` at tt) and the noise bench
at tt (run noise_tt). Run on the branch sources as each figure names: the pump bench at tt, ss, ff and ff 125 C
1.71 V with 16 samples at both ends of each lock code range (commit 05579bf), the vforce bench at tt, ss, ff and both
crossings and the model bench at ss -40 C 1.71 V (commit 37bb7a0, before the pump's unit doubled), the divider bench
at tt, ss and ff, the loop bench at tt and the top bench with a restart of TSPC flops that was taken out again (commit
92b865d), and the divider deck, the loop deck and a top deck with a thirtieth-period step for `.option bypass=1`
(doc/bypass.md). The unit tests and RTL benches (`make
test`, 525 passed) ran on the commit that carries this datasheet. Run on the design of commit 098809a, at tt, ss and
ff: the ring bench on the extracted ring, the loop bench at ss and ff before the divider had its restart, the word
sweep (`make sweep`) and `signoff run signoff/delmash_ring.toml`. The clean-clone CI run of commit 6e0a2ae (the sources of this datasheet apart from the
noise bench's hold vector, doc/failures/noise-compose-negative-hold.md) ran every bench and fault of the three
configurations: every row but jitter met (and the stretch row frac_spur missed), the seven faults caught, the top bench's LOCK at 3.217 us, 63.3 minutes
and 326 CPU minutes on 8 cores. `make crossings` ran on commit 6831ccd, whose
sources are those of this datasheet apart from the bench's logging and CI's priorities.

Not run: a layout of any block but the ring; the transistor loop at fractional words (the model covers them, and the
top bench runs word 9.5); the transistor loop at the crossings on these sources; the noise bench at ss and ff, since
the jitter row is set at tt; `.option bypass=1` on the top deck; a power figure of the logic from simulated activity;
the word sweep on these sources; the tuning bench in CI, which no row uses (it draws doc/ring_tuning.png, from
`signoff sim signoff/delmash.toml tuning --corner tt` on the extracted ring).

# delmash

delmash is a fractional-N clock generator for a system on chip on SKY130. It multiplies a 100 MHz reference by a
word of 6.0 to 12.0 and delivers 0.6 to 1.2 GHz at 1.8 V (plus or minus 5 %) from -40 to 125 C. A three-stage
current-starved ring with a 4-bit MIM bank runs at the output frequency. A MASH 1-1 modulator moves the divider's
modulus between 5 and 14, and a TSPC flip-flop clocked by the ring retimes the divider output, so the detector sees a
ring edge and not the delay of the divider chain. Calibration logic picks the band, trims the pump's current to the
ring's gain and reports lock; a word written inside the band's reach relocks without a new calibration.

```
ref_in -> refbuf -> ref ---------------------------> pfd -> pump -> filter -> vctrl -> ring -> outbuf -> clk_out
                                                      ^       ^ icp[5:0]   ^ vforce     |  ^
                                                   fb |       |            |            |  band b[3:0]
                                                   retime <- divider <------------------+
                                                      |        ^ m[3:0]
                                                      v        |
                     clk_div -> delmash_logic: counters, sequencer, refwatch, regs (APB), mash11
bias (beta multiplier and V/R reference) -> pump, ring, replica amplifier
```

The leaf blocks are xschem schematics in `circuits/`. The divider chain (`circuits/divider.spice`) and the analog
core (`circuits/delmash.spice`, subcircuit `delmash_core`) are hand-written SPICE above them. The logic is
synthesisable SystemVerilog in `rtl/`, and the loop model is real-number SystemVerilog in `model/` that runs the
logic RTL itself in Icarus. Benches are ngspice decks and short Python scripts in `benches/`. The top level
(`circuits/delmash_top.spice`) joins the analog core and the logic, which runs in ngspice as a d_cosim model compiled
by Icarus; its bench raises LOCK on transistors at 3.22 us after reset at tt, in 61.4 CPU minutes in the CI run of commit 6e0a2ae (46.0 alone on commit 92b865d)
against the plan's 25 (`signoff/pending`, bench_cpu), and its row top_lock runs in CI in `signoff/delmash_top.toml`. The logic goes through the
stock OpenROAD flow on sky130hd (`flow/`).

## Results

The ring oscillator with its bank is drawn (`layout/ring.tcl`), and every bench that holds the ring (ring, divider,
model and loop) simulates its extracted netlist, capacitance only, with the other blocks as schematics. The pump,
bias, refbuf and vforce benches simulate schematics, and the logic bench simulates RTL; the Netlist column says which.
signoff reports every row as "met on the schematic" while any block of its bench has no layout. The model and noise
figures are from `signoff sim signoff/delmash.toml BENCH --corner C` runs (model_tt, model_ss, model_ff and noise_tt)
on the pump, vforce and noise sources of the commit that carries this file. The pump figures are from such runs on commit 05579bf (16 mismatch samples at both ends of
each lock code range), the vforce figures on commit 37bb7a0, and the divider figures on commit 098809a. The loop
figures at tt are from a run on commit 4759a58 (36.4 CPU minutes), those at ss and ff from runs on commit 098809a,
before the divider had its restart. The ring figures are from runs on the design of commit 098809a, whose ring did
not change since, and the pump_amp, bias and refbuf figures from the CI run of commit 0f1989b. The CI run of the
commit that carries this file runs every row again. Where a row has several values at a corner (16 mismatch samples,
or one value a word), the worst is given, and a row with two limits gives its range. Rows that are not met or not
built stand in `signoff/pending`.

| Row | Limit | Unit | tt | ss | ff | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| lock_tt | at least 1 |  | 1 |  |  | loop | extracted ring | met |
| lock_all | at least 1 |  | 1 | 1 | 1 | loop | extracted ring | met |
| static_phase | at most 120 | ps | 41.8 | 24.1 | 13.2 | loop | extracted ring | met |
| ref_spur | at most -30 | dBc | -43.0 | -41.7 | -42.7 | loop | extracted ring | met |
| power | at most 18 | mW | 3.97 |  |  | loop | extracted ring | met |
| duty (stretch) | 45 to 55 | % | 48.5 | 53.0 | 45.1 | loop | extracted ring | met |
| agree_phase_step | at most 20 | % | 8.74 | 3.83 | 3.70 | loop | extracted ring | met |
| agree_freq_step | at most 20 | % | 6.16 | 5.27 | 6.34 | loop | extracted ring | met |
| route_violations | at most 0 |  | 0 |  |  | flow | RTL, placed and routed | met |
| setup_slack | at least 0 | ns | 0.103 |  |  | flow | RTL, placed and routed | met (worst of slow and fast) |
| hold_slack | at least 0 | ns | 0.099 |  |  | flow | RTL, placed and routed | met (worst of slow and fast) |
| logic_failures | at most 0 |  | 0 |  |  | logic | RTL | met |
| logic_cases | at least 9 |  | 43 |  |  | logic | RTL | met |
| reset_unknowns | at most 0 |  | 0 |  |  | logic | RTL | met |
| static_phase_mismatch | at most 120 | ps | 83.4 | 85.3 | 94.9 | pump | schematic | met at both ends of each lock code range |
| lock_time | at most 20 | us | 13.82 | 13.82 | 15.83 | model | extracted ring | met |
| relock_time | at most 3 | us | 1.20 | 1.64 | 0.94 | model | extracted ring | met |
| bandwidth (fc, the open loop's unity-gain frequency) | 1 to 3 | MHz | 1.25 to 1.92 | 1.12 to 1.91 | 1.33 to 2.04 | model | extracted ring | met |
| phase_margin | at least 50 | deg | 62.4 | 61.7 | 60.4 | model | extracted ring | met |
| frac_spur (stretch) | at most -40 | dBc | -33.1 | -34.0 | -30.7 | model | extracted ring | printed, missed at every corner (dither off) |
| jitter | at most 35 | ps | 62.9 |  |  | noise | extracted ring | missed, pending (estimate at the worst case) |
| range_low | at most 0.6 | GHz | 0.422 | 0.366 | 0.537 | ring | extracted ring | met |
| range_high | at least 1.2 | GHz | 1.99 | 1.61 | 2.50 | ring | extracted ring | met |
| band_overlap | at least 25 | % | 120 | 31.3 | 132 | ring | extracted ring | met |
| divider_moduli | at most 0 |  | 0 | 0 | 0 | divider | extracted ring | met |
| bias_startup | at least 1 |  | 1 | 1 | 1 | bias | schematic | met |
| ref_chatter | at most 10 | MHz | 0.0379 | 0.0370 | 0.0413 | refbuf | schematic | met |
| vforce_settle (own row) | at most 320 | ns | 187.3 | 252.5 | 135.9 | vforce | schematic | met |
| vforce_error (own row) | at most 1 | mV | 0.012 | 0.188 | 0.0001 | vforce | schematic | met |
| vforce_tap_cold (own row, ss at -40 C, 1.71 V) | at most 100 | kOhm |  | 7.85 |  | vforce | schematic | met |
| vforce_leak_hot (own row, ff at 125 C, 1.71 V) | at most 1 | nA |  |  | 0.124 | vforce | schematic | met |
| retime_setup (own row) | at least 0 | ps | 233 | 304 | 173 | divider | extracted ring | met |
| retime_hold (own row) | at least 0 | ps | 28.4 | 42.7 | 27.8 | divider | extracted ring | met |
| retime_slips (own row) | at most 0 |  | 0 | 0 | 0 | divider | extracted ring | met |
| band0_reach (own row) | at least 1.21 | GHz | 2.09 | 1.66 | 2.66 | ring | extracted ring | met |
| dump_offset (own row) | at most 5 | mV | 3.95 | 3.53 | 4.07 | pump | schematic | met |
| dump_offset_hot (own row, ff at 125 C, 1.71 V) | at most 5 | mV |  |  | 3.37 | pump | schematic | met |
| amp_overshoot (own row) | at most 20 | % | 1.67 | 0.002 | 8.12 | pump_amp | schematic | met |
| switch_drift (own row) | -0.1 to 0.1 | % | -0.0006 | 0 | 0 | ring | extracted ring | met |
| top_lock (own row, `signoff/delmash_top.toml`) | at least 1 |  | 1 |  |  | top | extracted ring, logic RTL | met, LOCK at 3.217 us |
| pulse_interpolation (own row) | at most 3 | % | 1.53 | 1.47 | 0.643 | model | extracted ring | met |
| pulse_zero_interpolation (own row) | at most 5 | ps | 1.68 | 0.0985 | 3.37 | model | extracted ring | met |
| range_high, ring alone (signoff/delmash_ring.toml) | at least 1.2 | GHz | not printed | 1.68 | 2.77 | ring (ring_alone.sp) | extracted ring | met |

The ring's own configuration passes DRC (Magic's full rules and the kit's KLayout deck), LVS (65 devices and 10
ports) and extraction (291 fF of wiring, 2,564 um2), and its SIGNOFF PASS closes that configuration (`signoff run
signoff/delmash_ring.toml` on commit 098809a, which prints range_high of the ring alone at ss, 1.68 GHz, and its
spread to 2.77 GHz at ff). Its planted
fault, a via left out under a bank switch's plate tab, fails lvs. In `signoff/delmash.toml` the planted bank fault
(bit 3's switch tied off in layout and schematic together) fails band_overlap (-304.5 % at tt, the one corner run for this ring).

The loop bench is the transistor loop at integer word 12, with the band and pump code that the fitted model's own
calibration picks (band 4, 2 and 8 and code 9, 16 and 7 at tt, ss and ff). vctrl starts at its lock value with the
reference 1 ns late, the reference steps up 0.5 % with continuous phase at 0.6 us, and the run ends at 2.4 us.
vdda comes through a package resistance and inductance with decoupling, and fb drives the logic's clk_div load.
Locked means that over the last 20 reference cycles the ref-to-fb offset spreads less than 20 ps and the mean ring
period is within 0.1 % of the stepped reference. The model then runs the same steps from the same start, and the
agreement rows compare the two records' detector error cycle by cycle (`doc/lock_transient.png`). The model bench
runs the fitted model, with the logic RTL, over words 6.00 to 12.00, the edges of a band's reach and 2 % word
changes. The noise bench estimates jitter from the ring's impulse sensitivity, `.noise` at the cycle's bias
points and the fitted loop (datasheet, Jitter), since a noiseless transient gives none.

## Tools

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with its d_cosim
library for Icarus, xschem, Magic, Icarus Verilog, Verilator, Yosys (read_slang built in), OpenROAD and
OpenROAD-flow-scripts under `$FLOW_HOME`, with the SKY130 kit under `$PDK_ROOT`. KLayout's Python module
(in `$PYTHON_EXE`) draws the layout plot. Python 3 with the packages in
`requirements.txt` (numpy, scipy, matplotlib, python-control and pytest) runs the benches' measurement scripts, the
model's fit and linearised loop, and the tests.

The sign-off has three configurations:

| Configuration | Judges |
|---|---|
| `signoff/delmash.toml` | every row of the locked limits in `signoff/delmash.limits.toml` and the project's own rows, at tt, ss and ff, with the planted faults |
| `signoff/delmash_top.toml` | the top level with its logic on transistors at tt (top bench, row top_lock) |
| `signoff/delmash_ring.toml` | the drawn ring on its own (DRC, LVS, extraction and range_high, against `signoff/delmash_ring.limits.toml`) |

`signoff run CONFIG` judges one of them. The last line of each is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

## Running

Run the transistor loop at the typical corner (this installs the Python packages, netlists the schematics and draws
the ring first):

```
make loop
```

Run the unit tests and the RTL benches:

```
make test
```

`make model` runs the loop model over the words at tt, `make sweep` runs it over words 6.00 to 12.00 in steps of
0.1 at tt, ss and ff (outside CI, for its CPU time) and records every word in `doc/word_sweep.md`, `make logic` runs the logic bench around the model, and `make
cases` rewrites `tests/cases/model_tt.params`, the typical model parameters that the logic bench reads, from a model
bench run at tt. The file records the sha256 of each circuit and layout source that it was fitted from, and the logic
bench stops before its first case, naming each file that differs, when the checkout no longer matches, so you must
run `make cases` after any change to `circuits/` or `layout/ring.tcl`. `make netlist` writes the xschem netlists into
`build/netlist/`, `make layout` runs `layout/ring.tcl` in Magic and writes `build/layout/ring.gds`, `make plots`
redraws the tuning, lock, phase noise and layout plots, `make flow` runs the logic through the stock flow, `make
top` runs the top level with its logic on transistors at tt, `make crossings` runs each block's shortest bench, the
model bench and the noise bench at the crossings (ss at -40 C and 1.71 V, ff at 125 C and 1.71 V, and each process
corner with the other end's passives) and writes `doc/crossings.md`, and `make signoff` runs the whole sign-off of
the three configurations one after another. While
you work on one block, run its bench at one corner with `signoff sim signoff/delmash.toml BENCH --corner tt`.

## Continuous integration

`.ci/run` installs the packages it uses, netlists every schematic, draws the ring and runs `make test`. It then
starts `signoff run` on `signoff/delmash.toml`, `signoff/delmash_top.toml` and `signoff/delmash_ring.toml` at the
same time, the top and ring configurations on one core each and the main one on the rest at a lower priority, so the
top bench neither waits behind the locked rows nor yields its core to them. signoff runs the main configuration's planted faults together after its rows, one core
each, and each fault is aimed at one bench at one corner. `.ci/run` prints `signoff/pending`, each bench's CPU
seconds as the bench printed them (`.ci/cpu_sum.py`) with their sum, and fails on SIGNOFF FAIL from any
configuration or on a bench run that printed no CPU figure.

CPU minutes of each bench at each corner in the clean-clone CI run of commit 6e0a2ae (`.ci/run`, empty HOME,
8 cores, the three configurations at once), as each bench printed them in cpu_s and `.ci/cpu_sum.py` read them.
Several runs shared the cores, so a figure is higher than the same run alone (the top bench took 46.0 minutes alone on
commit 92b865d).

| Bench | tt | ss | ff | Budget a corner |
|---|---|---|---|---|
| loop (blocks, fit, presets, 2.4 us on transistors, model) | 39.3 | 37.6 | 41.8 | 28 |
| top, reset to LOCK at 3.217 us, `signoff/delmash_top.toml` | 61.4 | | | 25 |
| model (blocks, fit, pulse tables, words 6.00 to 12.00) | 6.7 | 7.1 | 6.2 | 8 |
| pump, 16 mismatch samples at both ends of the lock code range | 7.2 | 6.9 | 6.5 | 8 |
| pump at ff, 125 C, 1.71 V (dump_offset_hot) | | | 6.4 | |
| divider, with the restart runs | 10.6 | 9.8 | 10.9 | 8 |
| noise, worst case | 8.9 | | | 10 |
| flow, slow and fast | 14.8 | | | 15 |
| ring | 2.3 | 2.0 | 2.9 | 4 |
| refbuf | 0.5 | 0.6 | 0.7 | 1 |
| vforce, with the tap cold and the leak hot | 0.2 | 0.2 | 0.6 | 1 |
| bias, pump_amp | under 0.1 | under 0.1 | under 0.1 | 1 |
| logic (cases and the reset test, once) | 1.1 | | | 2 |
| ring alone, `signoff/delmash_ring.toml` | 0.6 | 0.5 | 0.7 | |
| fault pump_mirror_half (model bench, one corner each) | 6.1 | 6.3 | 5.6 | |
| fault bank_switch_off (ring bench, one corner each) | 2.3 | 2.0 | 3.0 | |
| fault band_search_reversed (logic bench, once) | 0.5 | | | |

The benches printed 295.6 CPU minutes and the faults 25.7. The run took 63.3 minutes of wall time and 326 CPU
minutes (`times`). The main configuration ended after 49 minutes, its faults taking the last 6.5, and the top bench
ended after 61, so the top bench sets the wall time. The loop, top and divider benches are over their budgets
(signoff/pending, bench_cpu), and so is the whole run against the plan's 60 minutes and 260 CPU minutes. On 2 cores
the same run would take well over 2 hours.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | Ports, registers, calibration sequence, characteristics and what was run |
| doc/design_review.rst | Findings of the plan's design review and of the first loop's review, and the test or run that covers each |
| doc/failures/ | One note for each design failure, with its cause and fix |
| doc/bypass.md | `.option bypass=1` against runs without it on the divider, loop and top decks |
| doc/ring_tuning.png | Ring tuning curves, 16 bands, tt |
| doc/ring_layout.png | Layout of the ring and its bank (`layout/plot_layout.py`) |
| doc/lock_transient.png | vctrl and detector error of the transistor loop and the model at tt |

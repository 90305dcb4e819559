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
logic RTL itself in Icarus. Benches are ngspice decks and short Python scripts in `benches/`. The analog core and
the logic are not joined in one top netlist yet (`signoff/pending`, top_with_logic).

## Results

Every figure below comes from the schematic netlists with estimated wire loads; no block is drawn yet, so none
comes from an extracted layout. They are from the CI run of commit 85708a5 (`.ci/run` on a clean clone, which
runs `signoff run signoff/delmash.toml`); the run of 7fd1c69 gave the same figures. Where a row has several values at a corner (16 mismatch samples, or one
value a word), the worst is given, and a row with two limits gives its range. Rows that are not met or not built stand in `signoff/pending`.

| Row | Limit | Unit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|---|
| lock_tt | at least 1 | | 1 | | | loop | met |
| lock_all | at least 1 | | 1 | 1 | 1 | loop | met |
| static_phase | at most 120 | ps | 9.78 | 15.8 | 12.6 | loop | met |
| ref_spur | at most -30 | dBc | -43.1 | -41.8 | -43.9 | loop | met |
| power | at most 18 | mW | 3.45 | | | loop | met |
| duty (stretch) | 45 to 55 | % | 48.1 | 52.2 | 44.9 | loop | printed, missed at ff |
| agree_phase_step | at most 20 | % | 6.47 | 2.50 | 4.48 | loop | met |
| agree_freq_step | at most 20 | % | 2.77 | 6.29 | 13.5 | loop | met |
| route_violations | at most 0 | | | | | flow | not built (flow), pending |
| setup_slack | at least 0 | ns | | | | flow | not built (flow), pending |
| hold_slack | at least 0 | ns | | | | flow | not built (flow), pending |
| logic_failures | at most 0 | | 0 | | | logic | met |
| logic_cases | at least 9 | | 41 | | | logic | met |
| reset_unknowns | at most 0 | | 0 | | | logic | met |
| static_phase_mismatch | at most 120 | ps | 59.4 | 66.9 | 58.4 | pump | met |
| lock_time | at most 20 | us | 15.4 | 14.1 | 16.7 | model | met |
| relock_time | at most 3 | us | 1.24 | 1.61 | 0.94 | model | met |
| bandwidth | 1 to 3 | MHz | 1.29 to 2.49 | 1.21 to 2.37 | 1.23 to 2.41 | model | met |
| phase_margin | at least 50 | deg | 61.6 | 59.5 | 59.4 | model | met |
| frac_spur (stretch) | at most -40 | dBc | -37.0 | -35.0 | -31.0 | model | printed, missed at every corner (dither off) |
| jitter | at most 35 | ps | | | | noise | not built (noise), pending |
| range_low | at most 0.6 | GHz | 0.319 | 0.310 | 0.358 | ring | met |
| range_high | at least 1.2 | GHz | 2.46 | 1.84 | 3.36 | ring | met |
| band_overlap | at least 25 | % | 320.7 | 172.5 | 292.8 | ring | met |
| divider_moduli | at most 0 | | 0 | 0 | 0 | divider | met |
| bias_startup | at least 1 | | 1 | 1 | 1 | bias | met |
| ref_chatter | at most 10 | MHz | 0.0379 | 0.0370 | 0.0413 | refbuf | met |
| vforce_settle (own row) | at most 320 | ns | 171.5 | 226.4 | 127.6 | vforce | met |
| vforce_error (own row) | at most 1 | mV | 0.006 | 0.082 | 0.0002 | vforce | met |
| retime_setup (own row) | at least 0 | ps | 184.5 | 263.1 | 122.3 | divider | met |
| retime_hold (own row) | at least 0 | ps | 33.1 | 37.9 | 24.8 | divider | met |
| retime_slips (own row) | at most 0 | | 0 | 0 | 0 | divider | met |
| band0_reach (own row) | at least 1.21 | GHz | 2.41 | 1.81 | 3.29 | ring | met |
| dump_offset (own row) | at most 5 | mV | 3.98 | 3.62 | 4.00 | pump | met |
| amp_overshoot (own row) | at most 20 | % | 1.67 | 0.002 | 8.12 | pump_amp | met |
| switch_drift (own row) | -0.1 to 0.1 | % | 0.0005 | 0.004 | -0.006 | ring | met |

The loop bench is the transistor loop at integer word 12, with the band and pump code that the fitted model's own
calibration picks (band 6, 3 and 13 and code 9, 15 and 7 at tt, ss and ff). vctrl starts at its lock value with the
reference 1 ns late, the reference steps up 0.5 % with continuous phase at 0.6 us, and the run ends at 2.4 us.
vdda comes through a package resistance and inductance with decoupling, and fb drives the logic's clk_div load.
Locked means that over the last 20 reference cycles the ref-to-fb offset spreads less than 20 ps and the mean ring
period is within 0.1 % of the stepped reference. The model then runs the same steps from the same start, and the
agreement rows compare the two records' detector error cycle by cycle (`doc/lock_transient.png`). The model bench
runs the fitted model, with the logic RTL, over words 6.00 to 12.00, the edges of a band's reach and 2 % word
changes. Jitter has no figure yet, and a noiseless transient gives none.

## Tools

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45, xschem, Magic, Icarus
Verilog, Verilator and Yosys (read_slang built in), with the SKY130 kit under `$PDK_ROOT`. KLayout's Python module
(in `$PYTHON_EXE`) draws the layout plot. Python 3 with the packages in
`requirements.txt` (numpy, scipy, matplotlib, python-control and pytest) runs the benches' measurement scripts, the
model's fit and linearised loop, and the tests.

`signoff run signoff/delmash.toml` judges the project against the locked limits in `signoff/delmash.limits.toml`,
and `signoff run signoff/delmash_ring.toml` judges the drawn ring on its own (DRC, LVS, extraction and range_high,
against `signoff/delmash_ring.limits.toml`). The last line of each is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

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

`make model` runs the loop model over the words at tt, `make logic` runs the logic bench around the model, and
`make cases` rewrites `tests/cases/model_tt.params`, the typical model parameters that the logic bench reads, from a
model bench run at tt. `make netlist` writes the xschem netlists into `build/netlist/`, `make layout` runs
`layout/ring.tcl` in Magic and writes `build/layout/ring.gds`, `make plots` redraws the tuning, lock and layout
plots, and `make signoff` runs the whole sign-off of both configurations. While you work on one block, run its bench at one
corner with `signoff sim signoff/delmash.toml BENCH --corner tt`.

## Continuous integration

`.ci/run` installs the packages it uses, netlists every schematic, draws the ring, runs `make test`, runs `signoff
run` whole on `signoff/delmash.toml` and then on `signoff/delmash_ring.toml`, and prints `signoff/pending`. It fails
on SIGNOFF FAIL from either.

CPU minutes of each bench at each corner in the CI run of commit 85708a5 on 8 cores. The command benches (loop,
model, logic) print their own CPU time, summed over their ngspice and Icarus runs. For the deck benches, signoff
runs one ngspice thread a deck, and the figure is the wall time of each run from its run folder's file times while
eight runs shared the cores, so it is an upper bound of the CPU time.

| Bench | tt | ss | ff | Budget a corner | Source |
|---|---|---|---|---|---|
| loop (blocks, fit, presets, 2.4 us on transistors, model) | 16.7 | 16.2 | 17.4 | 25 | printed cpu_s |
| model (blocks, fit, words 6.00 to 12.00) | 3.2 | 3.2 | 3.1 | 5 | printed cpu_s |
| pump, 16 mismatch samples | 7.0 | 7.1 | 5.9 | 8 | wall time of the 16 runs |
| divider | 3.2 | 2.8 | 3.2 | 4 | wall time |
| ring | 2.2 | 1.7 | 2.8 | | wall time |
| refbuf | 0.7 | 0.8 | 1.1 | | wall time |
| vforce | 0.2 | 0.3 | 0.2 | | wall time |
| pump_amp | under 0.1 | under 0.1 | under 0.1 | | wall time |
| bias | under 0.1 | under 0.1 | under 0.1 | | wall time |
| logic (41 cases and the reset test, once) | 1.3 | | | | printed cpu_s |
| fault pump_mirror_half (model bench, three corners) | 3.4 | 3.5 | 3.4 | | printed cpu_s |
| fault band_search_reversed (logic bench, once) | 0.6 | | | | printed cpu_s |

The benches and faults add up to about 111 CPU minutes (the unit tests, with the RTL benches and the synthesis, took
1.2 minutes of wall time and are not in that sum), and the whole CI run, with the package installation, the netlists
and the tests, took 22.3 minutes of wall time on 8 cores (`.ci/run` exit 0, 1335 s). The loop corners start first,
because their rows come first, and set the wall time. The figures vary from run to run with the load on the
machine: the CI run of commit 7fd1c69, with the same benches, took 26.5 minutes and about 132 CPU minutes, and its
pump bench took 8.9 minutes at ss, over the budget of 8 (one ss sample alone on an idle core takes 25.8 CPU
seconds, 6.9 minutes for 16).

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | Ports, registers, calibration sequence, characteristics and what was run |
| doc/design_review.rst | Findings of the plan's design review and of the first loop's review, and the test or run that covers each |
| doc/failures/ | One note for each design failure, with its cause and fix |
| doc/ring_tuning.png | Ring tuning curves, 16 bands, tt |
| doc/ring_layout.png | Layout of the ring and its bank (`layout/plot_layout.py`) |
| doc/lock_transient.png | vctrl and detector error of the transistor loop and the model at tt |

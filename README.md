# delmash

delmash is a fractional-N clock generator for a system on chip on SKY130. It multiplies a 100 MHz reference by a
word of 6.0 to 12.0 and delivers 0.6 to 1.2 GHz at 1.8 V (plus or minus 5 %) from -40 to 125 C. A three-stage
current-starved ring with a 4-bit MIM bank runs at the output frequency. A MASH 1-1 modulator moves the divider's
modulus between 5 and 14, and a TSPC flip-flop clocked by the ring retimes the divider output, so the detector sees a
ring edge and not the delay of the divider chain.

```
ref_in -> refbuf -> ref ---------------------------> pfd -> pump -> filter -> vctrl -> ring -> outbuf -> clk_out
                                                      ^       ^ icp[5:0]   ^ vforce     |  ^
                                                   fb |       |            |            |  band b[3:0]
                                                   retime <- divider <------------------+
                                                      |        ^ m[3:0]
                                                      v        |
                                     clk_div -> mash11 (and, later, sequencer, counters, refwatch, regs)
bias (beta multiplier and V/R reference) -> pump, ring, replica amplifier
```

The leaf blocks are xschem schematics in `circuits/`. The divider chain (`circuits/divider.spice`) and the analog
core (`circuits/delmash.spice`, subcircuit `delmash_core`) are hand-written SPICE above them. The logic is
SystemVerilog in `rtl/`. Benches are ngspice decks and short Python scripts in `benches/`.

## Results

Every figure below comes from the schematic netlists with estimated wire loads (no block is drawn yet). The runs are
`signoff sim signoff/delmash.toml BENCH --corner C` or the CI run of `signoff run signoff/delmash.toml`, as named.
Rows that are not met or not built stand in `signoff/pending`.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| range_low (slowest band at 0.5 V) | at most 0.6 GHz | 0.325 | 0.296 | 0.374 | ring | met |
| range_high (band 0 at 1.2 V) | at least 1.2 GHz | 2.461 | 1.841 | 3.339 | ring | met |
| band_overlap | at least 25 % | 317 | 181 | 318 | ring | met |
| divider_moduli (wrong moduli and periods) | 0 | 0 | 0 | 0 | divider | met |
| bias_startup | 1 | 1 | 1 | 1 | bias | met |
| ref_chatter | at most 10 MHz | 0.038 | 0.037 | 0.041 | refbuf | met |
| static_phase_mismatch, worst of 16 samples | at most 120 ps | 82.6 | 113.4 | 36.9 | pump | met |
| lock_tt | locked | 1 | | | loop | met |
| lock_all | locked | 1 | 1 | 1 | loop | met |
| static_phase | at most 120 ps | 8.0 | 3.5 | 5.3 | loop | met |
| ref_spur | at most -30 dBc | -77.9 | -73.9 | -77.7 | loop | met |
| power at 1.2 GHz | at most 18 mW | 3.45 | | | loop | met |
| duty (stretch) | 45 to 55 % | 48.1 | 52.2 | 44.9 | loop | printed, missed at ff |
| lock_time, relock_time, bandwidth, phase_margin, frac_spur (stretch) | | | | | model | not built yet |
| agree_phase_step, agree_freq_step | at most 20 % | | | | agree | not built yet |
| jitter, 10 kHz to 50 MHz | at most 35 ps | | | | noise | not built yet |
| logic_failures, logic_cases, reset_unknowns | | | | | logic | not built yet |
| route_violations, setup_slack, hold_slack | | | | | flow | not built yet |
| vforce_settle (own row, DR7) | at most 320 ns | 174.6 | 230.2 | 130.1 | vforce | met |
| vforce_error (own row, DR7) | at most 1 mV | 0.007 | 0.095 | 0.0002 | vforce | met |

The figures come from the CI run of commit 8cf2b09 (`.ci/run` on a clean clone, `signoff run signoff/delmash.toml`). The loop bench is the transistor loop at integer word 12:
every analog block is transistors, the band is preset from a short ring run at the same corner, vctrl starts 30 mV
below its lock value with a 1 ns phase error, and the run lasts 3 us. Locked means that over the last 20
reference cycles the ref-to-fb offset spreads less than 20 ps and the mean ring period is within 0.1 % of
1/(12 fref). The run lasts 3 us rather than the plan's 4 us, and the loop settles within 20 ps of spread by
1.6 us at tt (`doc/lock_transient.png`). Even so a corner of the loop bench takes 32 to 34 CPU minutes in CI, over
the 30 minutes a corner that the specification allows before the closed loop is split into a behavioural settling
run and ten reference cycles on transistors. That split is not built yet and stands in `signoff/pending`
(loop_runtime); the bench's time-out is set to 60 minutes meanwhile. Jitter has no figure yet, and a noiseless
transient gives none.

## Tools

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45, xschem, Icarus Verilog,
Verilator and Yosys, with the SKY130 kit under `$PDK_ROOT`. Python 3 with the packages in `requirements.txt` runs
the benches' measurement scripts and the tests.

`signoff run signoff/delmash.toml` judges the project against the locked limits in `signoff/delmash.limits.toml`.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in `signoff/pending`.

## Running

Run the transistor loop at the typical corner (this installs the Python packages and netlists the schematics first):

```
make loop
```

Run the unit tests and the RTL benches:

```
make test
```

`make netlist` writes the xschem netlists into `build/netlist/`, and `make signoff` runs the whole sign-off.
While you work on one block, run its bench at one corner with `signoff sim signoff/delmash.toml BENCH --corner tt`.

## Continuous integration

`.ci/run` installs the packages it uses, netlists every schematic, runs `make test`, runs `signoff run
signoff/delmash.toml` whole, and prints `signoff/pending`. It fails on SIGNOFF FAIL.

Measured CPU minutes of each bench at tt, from the CI run of commit 8cf2b09 (`.ci/run` on a clean clone; each run is one ngspice thread, timed by
its log files while eight ran side by side, so these are upper bounds):

| Bench | CPU minutes at tt |
|---|---|
| ring | 2.2 |
| divider | 9.3 |
| bias | under 0.1 |
| refbuf | 1.2 |
| vforce | 0.4 |
| pump, 16 mismatch samples | 21.7 |
| loop (band search, phase preset and 3 us run) | 32 |

The benches run at tt, ss and ff side by side on every core. The loop starts last, because its rows come last, so a
whole CI run took 47 minutes on 8 cores.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | Ports, operating conditions, results and what was run |
| doc/design_review.rst | Findings of the plan's design review and the test or run that covers each |
| doc/failures/ | One note for each design failure, with its cause and fix |
| doc/ring_tuning.png | Ring tuning curves, 16 bands, tt |
| doc/lock_transient.png | vctrl and phase error of the transistor loop at tt |

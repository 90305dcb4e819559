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

RESULTS_TABLE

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

CPU_TABLE

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | Ports, operating conditions, results and what was run |
| doc/design_review.rst | Findings of the plan's design review and the test or run that covers each |
| doc/failures/ | One note for each design failure, with its cause and fix |
| doc/ring_tuning.png | Ring tuning curves, 16 bands, tt |
| doc/lock_transient.png | vctrl and phase error of the transistor loop at tt |

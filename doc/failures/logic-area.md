# Logic area over its budget

The first cut of `delmash_logic` mapped to 2,352 cells on sky130_fd_sc_hd (`make -C tests/rtl synth_logic`). Four
changes brought it to 1,469 cells: the sequencer shares one adder for all of its arithmetic, the modulator no longer
keeps a copy of the word of its own, the datapath registers that are always written before they are read have no
reset, so they map to enable flip-flops, and the arithmetic was narrowed to the widths the counts need.

With the later sequencer changes (a word written in Start taken at once, and a LOCK lost before 15 windows counted
as a failed calibration) the logic maps to 1,490 cells and 15,348 um2 of cell area at tt (Yosys `stat -liberty`,
before placement). That is still above the architecture's 10,000 um2 for the logic, which stays open until the
flow gives a placed area.

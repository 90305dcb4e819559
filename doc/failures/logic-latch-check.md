# Latch check of the logic missed an lpflow latch

The synthesis check of the whole logic is meant to fail on any latch. A test latch passed it: Yosys' `dfflibmap`
mapped the latch to `sky130_fd_sc_hd__lpflow_inputisolatch_1`, and the check searched the cell list for `dlxtp`
only.

The lpflow cells are now kept out of both `dfflibmap` and `abc` with `-dont_use sky130_fd_sc_hd__lpflow_*`, and the
check in `tests/rtl/Makefile` (target `synth_logic`) and `tests/test_rtl.py` fails on `$_DLATCH`, on any
`sky130_fd_sc_hd__dlx` or `dlr` cell and on any cell whose name holds "latch". To confirm it, a four-bit
`always_latch` was planted in a scratch copy of rtl/regs.sv and mapped both ways: without the `-dont_use` option it
became four `lpflow_inputisolatch_1`, with it four `dlxtp_1`, and the check's pattern matches both. No latch was
planted in the other modules.

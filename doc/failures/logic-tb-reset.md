# Testbench reset without an edge

Flip-flops with an asynchronous reset (`always_ff @(posedge clk or negedge rst_n)`) stayed unknown in Icarus when a
testbench declared `rst_n` with an initial value of 0. The variable is 0 from time zero and never falls, so the
reset branch never runs.

The testbenches now start `rst_n` at 1 or unknown and drive it low in a statement, which is a real edge. The logic
bench met the same fault when it was first written: with `rst_n = 0` in its declaration, the loop model reported
the band, code, modulus and detector enable as unknown at the first reference edge. It now declares `rst_n`
without a value and drives it low at time zero. The reset test of the whole logic
(tests/rtl/delmash_logic_reset_tb.sv) checks that the outputs are unknown before reset, so a test that cannot see
an unknown fails.

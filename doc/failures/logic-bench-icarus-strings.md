# Icarus and strings in the logic bench

Three uses of strings in benches/logic_tb.sv failed in Icarus 13 without a compile error. A `case` on a `string`
variable ran the first item and stopped with `%cmp/u operand width mismatch`. A conditional operator between two
string literals padded the shorter one with spaces, so messages read "stopped  low". A function returning
`condition ? yes : no` of two string arguments returned an empty string, so a wait for the state named by it
never ended and the case timed out on its own limit, which showed up as failed checks rather than a crash.

The case dispatch is now a chain of `if` on the name, and strings are chosen by a function with an `if`. An unknown
case name ends the run through `$fatal`, which the runner treats as a crash (tests/test_logic_bench.py).

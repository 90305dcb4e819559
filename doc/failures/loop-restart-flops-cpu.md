# Divider restart flops slow the loop deck

The divider's restart (circuits/divider.spice) adds a clkbuf_2, a three-flop synchroniser, an eight-flop Johnson
counter for the 16-cycle window and the hold flop, all clocked at the ring's rate. After it was added the loop bench
ran past the plan's 25 CPU minutes a corner and past its 45-minute time-out at every corner in the CI run of 7124b3b,
so its time-out was raised to 90 minutes.

One idea was to gate the restart clock (a dlclkp in place of the clkbuf), so that the flops hold still between
restarts. Three copies of the loop deck at tt, band 2 and code 9 from the preset of a `signoff sim
signoff/delmash.toml loop --corner tt` run, ran 200 ns each, at the same time, one ngspice thread each, timed by
/usr/bin/time:

| Divider in the deck | User CPU (s) |
|---|---|
| As in circuits/divider.spice, restart clock running | 140.5 |
| Restart clock input tied low and holdn tied high, the flops idle | 149.2 |
| Restart block taken out and holdn tied high | 86.5 |

The flops cost about 60 % of the deck's time whether or not they switch: ngspice evaluates every device at every
time point. A gated clock would save some power (about 0.3 mW of the 3.6 mW at 1.2 GHz, an estimate from the
flops' clock load, not a run) and no CPU time, so it was not built. What would save time is fewer devices in the
block.

The restart was then built from TSPC flops of kit transistors: a three-flop synchroniser, a latch of two nand2 cells
for the window, a ripple count of five toggle stages that ends the window on the 16th ck edge, and one dfxtp_1 for
the hold, 129 transistors in place of 320 (commit 92b865d). The loop deck held 775 transistors in place of 966.
`signoff sim signoff/delmash.toml loop --corner tt -j 1` then took 1430.7 CPU seconds in all (cpu_loop_s 1099.6),
against 2182.1 (cpu_loop_s 1796.6) on commit 4759a58 before the change, with every row met.

## Static restart

The restart of static flops on one clock pair (doc/failures/divider-restart-static-operating-point.md) holds 196
transistors in commit 48f2a25, so the loop deck holds 842. `signoff sim signoff/delmash.toml loop --corner tt -j 1`
on that commit met every row (locked, static_phase_ps 4.66, ref_spur_dbc -41.49, power_mw 3.86, duty_pct 48.50,
phase_step_agree_pct 2.84, freq_step_agree_pct 2.30) but took cpu_loop_s 2004.8 and cpu_s 2475.4, more than the
kit restart's 1796.6 and 2182.1. The run shared the machine with two divider runs and other jobs, so part of the
difference may be load, but 124 fewer transistors did not make the deck cheaper. Every flop of the static restart
switches its transmission gates and clocked feedback on each ring edge, 20 gates on each clock phase, and the cost
of each time point in this deck is not set by the device count alone. The TSPC restart (129 transistors) remains
the only one measured well under the budget.

The kit restart stays in circuits/divider.spice. The TSPC restart failed the ff operating point in CI
(doc/failures/divider-restart-tspc-operating-point.md) and the static one was slower.

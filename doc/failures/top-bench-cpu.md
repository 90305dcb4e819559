# Top bench over its CPU budget

The top bench (benches/top.py, benches/top.sp) runs the top level from reset through the APB writes, Start, MANUAL
band 7 code 8 and Close until LOCK rises, plus 40 ns. It took 46.0 CPU minutes alone (cpu_s 2757.5, commit 92b865d,
TSPC restart, LOCK 3.217 us after reset release) and 71.7 minutes in CI beside the other runs, against a budget of 25.
Its maximum step, a fiftieth of the ring period (21.05 ps at word 9.5), did not set its cost: a thirtieth gave
2778.5 s.

## Cause

Any XSPICE device in a circuit makes ngspice lower the truncation tolerance trtol from 7 to 1 for the whole deck
(the log says "Reducing trtol to 1 for xspice 'A' devices"). The top deck holds the logic's bridges and d_cosim, so
its step is set by the truncation error of the ring's charges and not by the maximum step, and about one step in six
is rejected and taken again. The loop deck has no XSPICE device and keeps trtol at 7.

The rest of the cost is the work per time point: about 4.5 Newton iterations a point, three quarters of each in the
device evaluation, and about 30 % of each in the divider's restart flops.

## Cost of each part

Every run below is a copy of the top deck that `signoff sim signoff/delmash_top.toml top --corner tt -j 1` wrote on
commit 6831ccd (schematic blocks, extracted ring, kit flip-flops in the divider's restart), run from reset for 150 ns
with one ngspice thread and read with `rusage all`. Only one part of the deck was changed in each copy. The CPU
seconds are ngspice's transient analysis time. Other jobs shared the machine, so these move by about 10 % from run
to run, while the counts of points and iterations do not.

| Copy of the deck | Points accepted | Rejected | Iterations | CPU (s) |
|---|---|---|---|---|
| As written | 8703 | 1804 | 43717 | 166.5 |
| `set xtrtol=7` (trtol kept at 7) | 7191 | 0 | 32626 | 140.9 |
| Logic, bridges and d_cosim replaced by DC levels (no XSPICE device) | 7198 | 18 | 33015 | 148.0 |
| Divider restart tied off (its twelve flops out, holdn tied high) | 8726 | 1837 | 42587 | 116.0 |
| Supply ideal, without its ramp, package or 4 nH | 8694 | 1783 | 43208 | 177.9 |
| Ring from its schematic in place of the extracted netlist | 8601 | 1760 | 43962 | 153.0 |

The loop deck (benches/loop.sp with the preset of a `signoff sim signoff/delmash.toml loop --corner tt` run, band 2,
code 9, on the same blocks and divider) took 9020 points, none rejected, 38660 iterations and 165.6 s in its first
150 ns, one point per maximum step of 16.7 ps. Per nanosecond the two decks cost the same (1.10 and 1.11 s), since
the top deck's rejected steps and extra iterations make up for its longer maximum step.

Keeping trtol at 7 gives one point per maximum step (7125 in 150 ns, plus the breakpoints) with no rejected step, and
saves a quarter of the Newton iterations. Without it the deck takes about 58 points a nanosecond, 1.11 CPU s a
nanosecond and 3.8 ms an iteration.

The logic costs nothing measurable apart from trtol: without any XSPICE device the deck takes as many points and
iterations as with xtrtol. The APB and reset sources add at most 28 breakpoints, all before 165 ns, which the 66
points above one per maximum step in the xtrtol run include along with every bridge event. The divider's restart
costs about 30 % of every iteration, the package and supply ramp nothing, and the extracted ring against its
schematic about 8 %, which is within the spread of the CPU figure. The saved vectors (15 of them) are written once,
at the end.

With `.option bypass=1` the operating point failed (dynamic gmin stepping failed), the deck started with the error pin
at 0.85 V and LOCK above mid-supply at 0 s, and the run stopped there. Bypass is not usable in this deck.

## Effect of trtol on the run

Keeping trtol at 7 moves the ring's edges. Over the first 150 ns the xtrtol copy's divider clock drifted 41 ps from
the copy as written after 133 ring cycles (0.03 % in frequency), while clk_ref moved by 1.4 ps at most.

Two whole runs were made with trtol kept at 7 on commit a6df321. A copy of the deck with the maximum step at a
fifty-first of the ring period, run by ngspice, raised LOCK 3.857 us after reset release, one lock window of 64
clk_div cycles (640 ns) later than the runs with trtol at 1 (3.217 us). Its other figures were restart_count 10,
restart_modulus 10, restart_lag_ns 2.789, modulus_cycles 323, modulus_mean 9.49845, modulus_error_ppm -162.9 and
modulus_bound_ppm 651.8, with 192,602 points accepted, 285 rejected and 888,493 iterations in 4254.7 CPU s for
3.95 us (the machine was shared). `signoff sim signoff/delmash_top.toml top --corner tt -j 1` with the fiftieth raised
it at 3.847 us, also one window late, with restart_lag_ns 2.808, modulus_cycles 322, modulus_mean 9.4969,
modulus_error_ppm -326.9 and modulus_bound_ppm 653.8, in 188,049 points, 520 rejected, 874,731 iterations and cpu_s
4259.7. In the clean-clone CI run of commit 6e0a2ae, with trtol at 1 on the kit-flop restart, LOCK rose
3.21743 us after reset release (202,569 points accepted, 49,482 rejected, 1,048,698 iterations, cpu_s 3682.6 beside
the other runs), as with the TSPC restart, so it is trtol that moves LOCK by a window. The deck keeps trtol at 1,
and benches/top.sp logs the accepted and rejected points and the iterations of every run.

## What remains

The deck stays over its budget. Its cost is one point per 17 ps of simulated time at about 19 ms a point. What would
close it:

- a divider restart with fewer devices, which takes about 30 % of every iteration,
- trtol kept at 7, if the lock window that it moves is shown to be the loop's own settling and not the step's error,
  and then the maximum step, which sets the points once trtol is 7.

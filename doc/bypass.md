# Device bypass in ngspice

With `.option bypass=1`, ngspice skips the evaluation of a device whose terminal voltages moved less than its
tolerances since the last iteration, and reuses its last currents and charges. BSIM4 honours the option, and ngspice
leaves it off by default. It saves CPU time, but it moves the solution within the tolerances, so a deck may use it
only where every figure that its bench prints stays within the bench's own repeatability. Repeatability is taken here
as the change between two runs without bypass whose maximum steps differ a little.

Every run below is at tt on the schematic blocks with the extracted ring, with one ngspice thread.

## Divider deck

The deck that `signoff sim signoff/delmash.toml divider --corner tt` writes, on commit c138f06, was run three times
with ngspice under /usr/bin/time and then read by benches/divcount.py: as written (maximum step a fiftieth of the ring
period), with the step a fifty-first of the period, and with bypass. Where a figure has two values, the first is the
fast run's and the second the slow run's.

| Figure | As written | Step 1/51 | Bypass |
|---|---|---|---|
| User CPU (s) | 409.5 | 378.0 | 296.6 |
| ring_ghz | 2.161 | 2.161 | 2.162 |
| slow_ghz | 0.246 | 0.246 | 0.247 |
| restart_ghz | 1.196 | 1.196 | 1.199 |
| restart_errors, wrong_moduli | 0, 0 | 0, 0 | 0, 0 |
| retime_setup_ps | 228.1, 3811.3 | 227.9, 3808.7 | 227.3, 3795.5 |
| retime_hold_ps | 40.9, 36.3 | 41.3, 29.5 | 33.5, 29.6 |
| fb_delay_ps | 224.6, 338.6 | 224.5, 338.5 | 224.5, 337.7 |
| fb_delay_spread_ps | 2.1, 3.5 | 2.1, 3.3 | 2.0, 3.3 |
| retime_slips | 0, 0 | 0, 0 | 0, 0 |
| Restart releases (ns) | 55.938, 101.097, 146.266 | 55.938, 101.097, 146.266 | 55.649, 101.545, 146.631 |

Bypass saves 28 % of the CPU time, but it moves the restart run's ring by 0.25 % and its releases by 0.29 to
0.45 ns, where the second run moved neither, and the slow setup margin by 15.8 ps against 2.6 ps. The divider deck
therefore runs without bypass.

## Loop deck

`signoff sim signoff/delmash.toml loop --corner tt -j 1` on commit 92b865d without bypass took 1430.7 CPU seconds and
met every row. The same run with bypass in benches/loop.sp stopped before the transistor loop, because after its three
preset runs the ring was not within 0.02 % of 1.2 GHz (-0.0382 % and +0.0476 % at vctrl 0.86168 and 0.86221 V, where the run without bypass
reached +0.0106 % at 0.86319 V). Bypass moves the ring's frequency by more than the preset's 0.02 % window, so the
loop deck runs without it.

## Top deck

A 150 ns copy of the top deck on commit 6831ccd with bypass failed its operating point (dynamic gmin stepping failed)
and started with the error pin at 0.85 V and LOCK above mid-supply, so its run stopped at 0 s
(doc/failures/top-bench-cpu.md). The top deck runs without bypass. The top bench on commit 92b865d took 2757.5 CPU seconds with the maximum step a
fiftieth of the ring period and 2778.5 s with a thirtieth, with the same figures but restart_lag_ns (3.3698 and
3.5194 ns): lock_pin 1, lock_us 3.2174, modulus_mean 9.4981, modulus_error_ppm -203.21, modulus_bound_ppm 812.84,
modulus_cycles 259, restart_count 10, restart_modulus 10. The top deck's time points are therefore not set by its
maximum step.

# TSPC window count stops the loop and top operating points

The first revision of the divider restart with TSPC flops and a ripple window count (commit c138f06) passed the
divider bench at tt, ss and ff and at both crossings, with no wrong modulus and no restart error. That bench starts
from a supply ramp, so its operating point is trivial. The loop and top decks start from the operating point at 95 %
of the supply, and there ngspice failed dynamic gmin stepping, true gmin stepping and source stepping, and then sat
in its transient operating point: the loop bench's preset0 run used 12 CPU minutes without leaving it (48.7 s for the
whole run on commit 4759a58), and the top bench 55 CPU minutes.

A deck with the divider alone at 1.71 V and tt showed the cause. With ck held at 0 V the operating point failed; with
ck at 0.9 V or 1.8 V it converged. While the clock is low, a TSPC stage's output is held only by the charge on it,
so at DC it is set by leakage alone. In a toggle stage that output also feeds the stage's own input, and the
synchroniser's floating outputs left the window latch set, so the count was free. With the latch tied clear the
same deck converged, and so did a deck with the count taken out.

Each toggle stage now has a weak inverter (L = 1 um) from its input stage's node x back onto its output, which holds
the output while the clock is low. The divider deck's operating point then converged at 0, 0.9 and 1.8 V on ck, a
5 ns piece of the top deck found its operating point by dynamic gmin stepping, and the divider bench was run again
at every corner and crossing (commit 92b865d). The synchroniser's flops keep no keeper, because their outputs do not
feed back.

## The keeper is not enough at ff

In the clean-clone CI run of commit 4627829, the model and loop benches at ff stopped in the ring and retimer block
run (blocks_retime.sp, the ring, retimer and divider at vctrl 0.85 V, ff, -40 C, 1.89 V). ngspice failed dynamic gmin
stepping, true gmin stepping and source stepping and then sat in its transient operating point for over 60 minutes,
so the model bench passed its 30 minute time-out. The same deck, run alone outside signoff without the one-thread
setting, reached its operating point by source stepping in under 100 s, so the convergence at ff rests on the
numerics and not on the circuit. The toggle stages' and the synchroniser's outputs have no defined DC state while the
clock is low, and the keeper holds only the toggle stages.

The divider goes back to the restart of kit flip-flops (320 transistors), whose flops define their state at DC, and
the loop bench's CPU time goes back over its budget (signoff/pending, bench_cpu). A TSPC restart needs every dynamic
node held or reset at DC (a reset device on each stage driven by the restart's idle state) and an operating point
run of every deck that holds the divider at every corner and crossing before it is merged.

## Outcome

A restart of static flops of kit transistors on one clock pair, with a five-stage ripple window count and no
unclocked latch, was built next (commits 1086d17 to b7f28f6, doc/failures/divider-restart-static-operating-point.md).
A low restart clears its synchroniser and a stopped count is preset in both latches, so only the hold flop has two
states at DC, and every operating point in the benches' decks settled with the restart idle. It held 198 transistors
in place of 320, and the loop deck 844 in place of 966, but the loop bench at tt took longer than with the kit restart
(doc/failures/loop-restart-flops-cpu.md) and the divider bench missed one restart at ss, -40 C, 1.71 V. The divider
keeps the kit restart. The model bench's retimer deck at ff needs source stepping with any restart and with none,
because the 2/3 cells have dynamic nodes of their own.

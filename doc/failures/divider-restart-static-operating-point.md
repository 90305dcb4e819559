# Static restart with a window latch stops the ff operating point

The first static restart (commit 1086d17) built the synchroniser, the hold flop and a five-stage ripple window count
from master-slave flops of kit transistors on a shared clock pair, and kept the window in a latch of two nand2, set
by the start and cleared by the count's last stage. It was checked by hand, outside signoff with one ngspice thread,
in a copy of the model bench's retimer deck (blocks_retime.sp: ring, retimer and whole divider at vctrl 0.85 V, band
4). At tt, ss and both crossings the operating point converged by gmin stepping in 5 to 8 CPU seconds. At ff
(-40 C, 1.89 V) ngspice failed dynamic gmin stepping, true gmin stepping and source stepping and then sat in its
transient operating point, which is how the model bench hung in CI with the TSPC restart.

Runs of the same deck at ff with parts taken out showed the cause:

| Deck at ff | Operating point |
|---|---|
| Divider of the tree (kit restart) | source stepping |
| Divider with the restart taken out, holdn tied high | source stepping |
| Restart alone, ck from a source at 0, 0.95 or 1.89 V | direct, no stepping |
| Divider alone with the restart taken out, ck at 0.95 V | fails every method |
| Static restart without the window latch | source stepping |
| Static restart without the synchroniser | true gmin stepping, hold and first count stage at 0.83 V |

The three 2/3 cells have dynamic nodes of their own, so at ff this deck needs source stepping with any restart.
The restart added an unclocked latch with two stable states and flops whose opaque latch had nothing to set it, so
the stepping ran into a metastable solution or none. The kit restart is not clean either: its operating point has holdn low at
tt, ss and both crossings, and at ss, -40 C and 1.71 V the first Johnson flop rose within 6 ns, so a window ran from
the start of the run.

The fix (commit 48f2a25) leaves one loop in the restart, through the hold flop, whose input is
`not (hold and t4 or start)`. A low restart clears the three synchroniser flops, the hold being off presets every
count stage in both latches (a down count from 30, so t4 falls on the 15th ck edge and the hold ends on the 16th),
and the flops' clocked feedback inverters have L = 0.5 um so that the clear and preset devices override them. Without
the longer feedback the first count stage settled at 1.69 V in place of 0 at ff and 125 C. The retimer deck then
converged at every corner with the restart idle (holdn high, synchroniser clear, count at 30):

| Corner | Kit restart: method, CPU s, holdn | Static restart: method, CPU s, holdn |
|---|---|---|
| tt | dynamic gmin, 3.1 s, low | dynamic gmin, 1.9 s, high |
| ss, 125 C, 1.71 V | dynamic gmin, 3.4 s, low | true gmin, 4.0 s, high |
| ff, -40 C, 1.89 V | source stepping, 4.6 s, high | source stepping, 4.5 s, high |
| ss, -40 C, 1.71 V | dynamic gmin, 1.6 s, low | dynamic gmin, 1.6 s, high |
| ff, 125 C, 1.71 V | dynamic gmin, 2.3 s, low | dynamic gmin, 2.1 s, high |

The CPU seconds are of the operating point alone, model loading included, one thread. At ff the deck still needs
source stepping, as it does with the kit restart and with none, because of the 2/3 cells.

## The hold collapsed in its first cycle

The first revision of this fix (commit 48f2a25) gave every clocked feedback device L = 0.5 um and fed the count and
the hold's own input from the hold flop's storage node. The divider bench at tt then failed its restart run: three
restart requests and no release of the hold. In a short run with an ideal 1.2 GHz clock at tt, rck lagged ck by
190 ps under the long clock gates, the hold node rose 260 ps after rck with eleven gates on it, and holdn had not
fallen when the slave's feedback closed, so the feedback pulled the hold back down after 120 ps. Only the data
devices of each feedback stack are now long, rck's inverter is twice as strong, and the count takes the hold from
an inverter on holdn, while the hold's own input takes the flop's node. A start that fell before the hold rose also
left a 120 ps pulse on holdd while the master was closed, which the flop's node, earlier than the inverter, removes.
With these changes (commit b7f28f6) the hold runs from the ck edge after the start to the 17th ck edge at tt and
1.2 GHz (t4 falls 770 ps after the 15th edge, after the 16th), and the divider bench at tt gave the first cycle of
the registered modulus after each of its three restarts (9, 12 and 14), with no wrong modulus (cpu_s 620.0).
The divider bench on commit b7f28f6 also passed at ff and ss with no wrong modulus and no restart error (first
cycles 10, 14, 7 and 8, 10, 13 after the three restarts; cpu_s 607.3 and 528.9).

## Miss at the cold crossing

At ss, -40 C and 1.71 V (commit b7f28f6, restart run at 0.768 GHz) the divider bench gave one restart error: after
the request at 40.1 ns the hold was released at 45.0 ns, about four ck cycles later in place of sixteen, and the
first cycle counted 4 where the register held 5 (restart_errors 1, wrong_moduli 1, cpu_s 659.8). The other two
restarts there, and all three at tt, ss, ff and the hot crossing, were right. The cause is not found yet. The hold
flop's loop through holdd and the start's fall on the same edge are the first suspects, since that is where the
hold collapsed at tt before commit b7f28f6.

## Not kept

The static restart cost more CPU time in the loop bench than the kit restart (doc/failures/loop-restart-flops-cpu.md)
and missed a restart at the cold crossing, so circuits/divider.spice keeps the restart of kit flip-flops. The kit
restart's own operating point, with holdn low and at the cold crossing a window from the start of the run, is listed
in signoff/pending (divider_restart_op).

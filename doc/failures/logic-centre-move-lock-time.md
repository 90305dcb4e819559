# A calibration that moves its band missed the 20 us lock

After the trim the sequencer checks that the band's reach, c1 - (c2 - c1) / 2 to c2 + (c2 - c1) / 2 in 256-cycle
counts, holds the word plus and minus 2 % (250 and 262 counts). When it does not, the sequencer moves once to the next
band and trims again. In the sequencer's unit bench, whose loop is on frequency from the first lock window, a
calibration at word 8.99 with band 6 3.5 % fast moved to band 7 and set LOCK 2,003 reference cycles after reset
release. With band 6 3.5 % slow it moved to band 5 and set LOCK after 2,023 cycles. The same bench locked a
calibration without a move in 1,410 cycles, and the lock_time row allows 20 us (2,000 cycles).

The move repeats both trim counts, each with its 32-cycle settle, its 256-cycle count and the wait for the count to
return, which comes to 588 cycles. A shorter trim count would halve the resolution of c2 - c1 and of the pump code,
and a check before the trim has no slope to judge the reach by.

The fix shortens Start from 64 to 32 reference cycles. Start only forces vctrl and C1 to 0.85 V, and the forcing
source settles within 1 mV in under 32 cycles at every corner (vforce_settle, at most 320 ns). Every calibration
is then 0.32 us shorter, and both moved calibrations in the unit bench lock within 2,000 cycles. A calibration that
moves still takes about 5.9 us longer than one that does not, so the ring's bands are sized for the nearest band to
hold the word plus and minus 2 % without a move.

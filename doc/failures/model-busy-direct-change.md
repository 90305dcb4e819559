# A direct word change read as a recalibration

With the sequencer that qualifies LOCK again after a word taken inside the reach, STATUS busy rises for the four
lock windows after every direct change. The model bench took busy as the sign of a recalibration. At tt every 2 %
change read "recalibrated, relock 1.15 us", and the spur run stopped with "word 9.00390625 recalibrated instead of a
direct change" (`signoff sim signoff/delmash.toml model --corner tt` on the sequencer with REACH_BELOW and
REACH_ABOVE of 2).

A calibration always starts its search at band 8 and moves to band 4 or 12 within 1.5 us, while a direct change
never moves the band. The bench now calls a change recalibrated when the band leaves its value in the change's window,
which holds for the sequencer that keeps LOCK through a direct change as well.

The two sequencers also differ in the pump code after a direct change (kept, or scaled with the word) and in whether
LOCK drops. The bench reads both from the records, where every cycle has the code and LOCK, and prints what it found.
It fails when a code after a direct change fits neither the calibrated code nor the scaled one for any trim slope that
gives the calibrated code. Where LOCK stays through a direct change, a change across the reach slips and recalibrates
(FL6), so the bench walks to the reach ends in changes of 4 % there and moves in one change otherwise.

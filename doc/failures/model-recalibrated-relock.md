# Relock row left out every change that recalibrated

The model bench judged relock_time on a fixed list of eight words and left a 2 % change that recalibrated out of
relock_us, since such a change was not a relock within a band. The row then read 1.21, 1.58 and 0.93 us at tt, ss and
ff (design-review.md, CR1) while at ss every 2 % change from word 9.0 recalibrated for about 14 us, and at ff every
change from words 6.0 to 7.3 did the same. A word written by a user relocks in whatever time the sequencer takes, so
the row did not judge what a user gets.

The bench now counts every 2 % change with its whole time. A change that recalibrates gets a window of 25 us, long
enough for a calibration with a band move after its trim, and its relock runs from the write until the phase error
(less the modulator's phase through the linear loop, 8-cycle mean) stays under 100 ps. A change that never settles
counts its whole window. The residual uses the loop held at the end of each change's window, so a change that moves
to another band or code is judged against its own loop.

The words are chosen where the search is weakest. At every corner the bench finds, from the fitted table and the
sequencer's nearest-band rule, the words where the search changes band, and calibrates 0.5 % either side of each
inside 6.00 to 12.00, at 6.00, 12.00 and at 6.01, 9.0, 9.55 and 11.99. The rule keeps the faster band k when
the two counts of k and k + 1 add up to 128 or less, which puts the change at the mean of the two frequencies at
0.85 V. The counts are whole clk_div edges, so the model can land 0.5 % either side of the change in either band. At
tt 5 of the 26 words next to a change locked in the other band on the extracted ring, and 1 of 8 on a wider-bank
sizing of ring-wide-bank.md. The bench then plans the word's reach from the band the model locked in and runs it again.

From each calibrated word the bench also judges both ends of the sequencer's reach, computed from the trim counts as
the RTL does, for bandwidth, margin and a 2 % change back inside, which counts in relock_us. A change outward from
an end leaves the reach by definition and is never judged. The change from one end to the other is printed
(end_to_end_recal and end_to_end_us) and kept out of relock_us. A word just outside the end that the last change
reached must recalibrate, which checks the bench's mirror of the reach (reach_probe_misses).

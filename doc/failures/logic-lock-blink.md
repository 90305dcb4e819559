# LOCK blinked for a ring just short of the word

The logic bench caps the ring 1 % short of a word inside the band's reach and writes that word. With a development
parameter file of the fit (model), the loop lost LOCK to the slip rule 2.4 us after the write and recalibrated. That
calibration failed its trim on the capped ring (TRIM_FAIL), the loop passed four windows again and set LOCK, and the
next slip cleared it; the second recalibration ended in NO_BAND. A 1 % error lies inside the lock window, since a
slip sum within +/-2 over four windows of 64 lets 2 or 3 counts in 256 through, and every calibration that reached
LOCK cleared the count of failed calibrations, so nothing stopped the sequencer from blinking LOCK for ever. The
unit bench shows it: a loop that counts 2 over from its sixth window in lock locked and recalibrated 12 times
before the testbench gave up.

A LOCK that a slip ends within 15 windows (9.6 us) now counts as a calibration without LOCK, and two such
calibrations in a row set NO_LOCK and stop, as two time-outs do. A slip after a LOCK that has held 15 windows
recalibrates as before, with no count against it. The unit check "two LOCKs lost to a slip within 15 windows set
NO_LOCK and stop" fails on the old sequencer and passes on the new one. In the logic bench the capped ring now ends
in NO_BAND after one calibration with both parameter files tried, because its recount reads 63. The NO_LOCK path
is covered there by the flat and negative ring slopes.

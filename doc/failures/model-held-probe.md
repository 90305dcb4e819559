# A word outside the reach read as taken directly

The first runs of the reach checks wrote a word just outside the reach 3.5 us after the change across the reach, and
the bench reported it taken directly, which would mean that the sequencer's reach is wider than the bench's mirror of
it. The change across the reach had not relocked within its 3.5 us (on the extracted ring the gain at the top of
band 8's reach at tt is 0.37 GHz/V and fc 0.61 MHz), so LOCK was still being qualified. The sequencer was busy and held the new word for
the end of the qualification, which neither recalibrates nor takes the word.

The bench now tells a word taken from one held back by the divider's mean modulus over the last 30 % of the window,
and reports a held word as a miss. A change to a reach end or across the reach gets 8 us, since these relocked in
0.5 to 6.9 us at tt on the extracted ring, and the change after it must start from a settled loop. Where a change
before the probe recalibrated, the probe runs after a cold start of its own, so that it tests the word's own
calibration.

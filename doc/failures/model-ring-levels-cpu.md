# Ring table measured every band that could lock at every level

The model bench measured every band whose frequency at 0.85 V lay within the output range widened by 8 % at every
level from 0.5 to 1.2 V, at 1.5 V and every 0.05 V from 0.55 to 1.15 V, and every band at 0.8 and 0.9 V. On the
extracted ring at tt that made 37 ngspice runs and 218 measured entries, 200.6 CPU seconds of the bench's 255 seconds
of block runs (`signoff sim signoff/delmash.toml model --corner tt`).

The sequence needs much less of most bands. The table now grows from what the sequencer does with it
(model.ring_needs): every band at the search tap, the bands that the nearest-band search keeps for some word from 6.0
to 12.0 at the two trim taps, band 0 at the 1.15 V recount and band 15 at the 0.55 V recount only where the search
can keep them short of the word, the bands that the centre check after the trim can move a calibration to, and each
such band over the vctrl span where a word of its calibrations or of its reach locks, with 1 % of margin and the
table levels either side. The vforce taps are measured first, since the levels follow them. A level that no band
needs leaves the table. The ring decks also carry the 5 fF route loads on p1 and p2 (design-review.md, CR2).

| Ring and sequencer at tt | Ring runs | Measured entries | Ring CPU (s) | Model CPU (s) | cpu_s |
|---|---|---|---|---|---|
| Extracted ring, every band that could lock | 37 | 218 | 200.6 | not reached | not reached |
| Extracted ring, reach factors 1 and -1, code kept | 17 | 88 | 108.9 | 325.6 | 472.8 |
| Extracted ring, reach factors 2 and 2, code scaled | 26 | 150 | 119.3 to 132.2 | 180.5 to 193.4 | 363.5 to 371.9 |
| A wider-bank sizing of ring-wide-bank.md, reach factors 2 and 2 | 22 | 54 | 154.4 to 221.2 | 65.5 to 94.2 | 276.8 to 386.0 |

The ring table now takes half or less of the bench's time, and the model's runs the rest. The sequencer in the tree
keeps LOCK through a direct change, so the bench walks to each reach end in changes of 4 %, and the change across
the reach slips and recalibrates at 27 of the 32 words, each in a window of 25 us, with the probe of the reach after
a cold start of its own. The sequencer that qualifies LOCK again takes both in one change. On the wider-bank sizing
half of the ring's time went on the first run at 0.85 V, where 11 of the 16 bands ran again with longer windows
because their two periods still differed. The same decks took up to 60 % more CPU seconds in one run than in another
while other runs shared the machine, so one run does not settle a figure near the budget of 300 seconds a corner.

# At ff the low words lie below the slowest band's reach

At ff the ring is fast enough that words 6.0 to 6.5 lock in band 15 at vctrl 0.65 to 0.67 V. The reach of band 15, extrapolated from its trim counts at the 0.79 V and 1.00 V taps, starts at word 6.62, because the ring's gain falls below the 0.79 V tap (knee of the starving device). So every 2 % change from words 6.0 and 6.01, and from 6.5 downwards, recalibrates for about 15 us instead of relocking (model bench at ff, schematic blocks). The model bench leaves such changes out of relock_us, since they are not within a band, and prints them.

The same run shows band 0 at ff running faster at 0.3 V (2.30 GHz) than at 0.6 V (1.98 GHz), the fast small-swing mode of ring-small-swing.md. No word uses band 0 at ff, and the model takes the crossing nearest the top of the table.

The first ff run of the model bench failed because code 0's up current, leakage only, came out at -9 pA, which the model refuses. benches/fit.py now writes a negative pump current as 0; the leakage is in ileak.

## Fix

The ring with 1.35 um bank units (ring-wide-bank.md, attempt 7) runs band 15 at 0.537 GHz at 0.70 V at ff, so words
6.00 to 8.5 lock in band 15 inside its reach, 0.70 to 1.00 V. The model bench at ff (`signoff sim
signoff/delmash.toml model --corner ff`) now counts every 2 % change in relock_us, and none recalibrates: relock_us
reads 0.90 to 1.00 us, and the 0.1 sweep (doc/word_sweep.md) finds no change that recalibrates at any word.

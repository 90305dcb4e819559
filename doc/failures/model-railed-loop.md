# A reach end that the band cannot run at stopped the model bench

On a wider-bank sizing of the ring (ring-wide-bank.md, not in the tree) the model bench stopped at tt with "vctrl 0.326841391475 V lies outside the ring
table". Word 8.8781 locks in band 4, whose reach from its trim counts starts at word 7.09 (0.709 GHz). Band 4 runs
0.745 GHz at 0.65 V and 0.806 GHz at 0.60 V, faster again below its fold (ring-tuning-fold-ff.md), so no vctrl on
its upper branch gives 0.709 GHz. After the direct change to 7.09 the pump drove vctrl to 0.09 V and held it there
with band and code unchanged, and the bench took the steady band and code for a held loop and asked the table for its
gain at 0.33 V.

The bench now holds a loop only where vctrl stays within 50 mV over the window's last 30 % and inside the table,
and where the table rises there. The tails of the changes that relocked at tt moved by 5 mV or less, and those of
the railed loop by 60 to 276 mV. A direct change that holds no loop counts in bw_mhz and pm_deg as 0 MHz and
-180 deg, and a 2 % change back inside from such a reach end counts its whole window in relock_us, since a user who
writes that word gets no lock. A railed loop also spoils every change after it in the same run, so where the first
reach end holds no loop the bench runs the word again with the other end first and reaches the failing end in the
change across the reach.

The ring table follows the fold. At ss the same run stopped because band 4, which runs faster at 0.70 V than at
0.75 V, locked at 0.69 V between a measured entry and one filled from the other bands' shape, which rose with vctrl
where band 4 does not. Measuring band 4 down to 0.5 V cost 44 CPU seconds at tt, and at ff the sweep found no settled
frequency for band 4 at 0.55 V after four runs, which stopped the bench. A band's lock span is now judged on its
upper rising branch and ends where it starts, and below the lowest measured entry of a band that folds the table
holds that entry, so that a loop pushed below the branch finds no crossing and runs to the rail.

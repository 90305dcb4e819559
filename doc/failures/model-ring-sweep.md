# Ring sweep read the fast bands high at low vctrl

The model bench measures the ring's f(vctrl) in one transient for each vctrl point, switching the 16 bands in turn, because a run for each point would cost about ten times the CPU. The first version gave each band a window of 3.5 periods and took the frequency from the last 3. Against runs of a single band and point (45 ns from the operating point, 4 ps step), it read band 3 at 0.3 V 5.0 % high and band 0 at 0.3 V 1.3 % high. At 0.85 V and above every band agreed within 0.2 %.

Runs of one band switch each showed the cause. At 0.3 to 0.5 V, where the fixed part of the starving current carries the ring, a band switch disturbs the frequency for two to three periods (+5 % after 1 ns, +0.6 % after 3 ns for band 4 to 3 at 0.3 V). At 0.85 V the same switch settles within one period.

The sweep now skips 3 periods after each switch below 0.55 V and 1.2 periods above, measures two periods, and runs a band again with a longer window when its two periods differ by more than 0.2 %. Bands run from slow to fast, in two groups of eight with their own time step (45 steps in the group's fastest period), so the slow bands are not stepped at the fast bands' rate. At tt the ring sweep takes about 100 CPU seconds.

A second, slower effect remains, the bank history of ring-bench-switch-history.md. The bottom plate of a bank capacitor whose switch turns off starts at 0 V and is pumped up only by the switch's weak conduction, so the band runs slow for microseconds. The sweep turns switches off as it steps from slow bands to fast ones, and each level starts from the operating point, where every off plate sits at 0 V, so the table holds each band as it runs within about 100 ns of its switch. Against runs of one band at 0.9 V started by a ramp of the ring's supply (bias cell on its own supply), which settle to the steady state within 20 ns, the table reads band 0 1.4 % low, band 3 0.8 %, band 8 0.4 % and band 12 0.15 % low (tt, schematic). Band 15, with every switch on, has no such error. The sequencer counts a band 160 ns to 6 us after the search sets it, and the loop deck starts from the operating point too, so the table matches those; a locked loop after many microseconds runs up to 1.4 % faster in the fast bands than the model.

Against runs of one band and point started from the operating point (45 ns, 6 ps step, frequency from 30 to 45 ns), python3 benches/blocks.py --check at tt (schematic) gives: band 0 at 0.5 V +0.62 %, band 8 at 0.6 V -0.17 %, and the six other points (bands 0, 3, 8, 12 and 15 from 0.5 to 1.5 V) within 0.06 %. Band 0 at 0.5 V reads high because its off plates have charged for longer in the sweep than in the 45 ns point run, so the point run is the further of the two from the steady state. With the whole divider in place of its first cell the point runs move by 0.001 % or less.

The table had a point every 0.1 V, too coarse for the lock region, where the gain of band 6 at tt falls from
1.7 to 1.1 GHz/V between 0.8 and 0.9 V (doc/failures/loop-model-agreement.md). The sweep now adds 0.55 to 1.15 V in
steps of 0.1 V for the bands that can lock, those whose frequency at 0.85 V lies within the output range widened by
8 % (bands 6 to 15 at tt, 3 to 14 at ss, 11 to 15 at ff). Points for the other bands at those levels lie on the
straight line between their neighbours. The ring sweep then takes 122, 136 and 145 CPU seconds at tt, ss and ff.

## CPU budget

With the fine levels, the pulse charge and the plate settling above, the model bench took 268, 239 and 348 CPU
seconds at tt, ss and ff (`signoff sim signoff/delmash.toml model --corner C`, three corners side by side), and
375 s at ff alone, against 5 minutes a corner. At ff the ring table alone took 267 s: the sixteen bands at 0.3 and
0.4 V needed 61 s, because bands 0 to 5 there run in the ring's fast low-vctrl mode at 2.4 GHz, which sets the time
step of their group and needs runs again with longer windows.

Two changes were tried on the same ff folder first. A step of 30 points a period instead of 45 cut a level's CPU
by a quarter but read every band 0.04 to 0.12 % low, so it was dropped. Dropping the levels 0.3, 0.4, 1.3 and
1.4 V alone left 335 s at ff with three corners side by side.

The table now measures what the sequence uses. Every band is measured at 0.8 and 0.9 V, either side of the search
level, where the sequencer counts the bands it tries. The bands that can lock (11 to 15 at ff) are measured at
every level from 0.5 to 1.2 V, at 1.5 V and every 0.05 V from 0.55 to 1.15 V, with band 0 above the search level
and band 15 below it for the recounts. An entry not measured takes its band's frequency at the search level times
the shape of the measured bands at that vctrl (benches/blocks.py, fill_table), and blocks_ring_table.txt marks
it with a star. The model and loop benches fail if any word locks in a band that was not measured in full. The
model bench then took 200, 190 and 182 CPU seconds at tt, ss and ff (three corners side by side, build/work/s10/m3_C),
against the full table of the run before: lock_time, relock_time, bandwidth and phase_margin moved by at most
0.01 us, 0.01 us, 0.003 MHz and 0.01 deg, and frac_spur by 0.07 dB. The one change of choice is word 6.0 at ss, which
now locks in band 12 at 0.77 V instead of band 13 at 0.84 V, the next band, after the table's small changes; the
sequencer's counts of the two bands were not printed, so how near the choice was is not known.

The pump's DC sweep over 64 codes takes 31 s at ff against 8 s at tt, because Newton needs gmin stepping at every
code at ff and -40 C. A tighter rshunt, gmin, itl2 or splitting the up and down pumps into two runs did not
remove it, so it stays.

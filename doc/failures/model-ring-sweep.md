# Ring sweep read the fast bands high at low vctrl

The model bench measures the ring's f(vctrl) in one transient for each vctrl point, switching the 16 bands in turn, because a run for each point would cost about ten times the CPU. The first version gave each band a window of 3.5 periods and took the frequency from the last 3. Against runs of a single band and point (45 ns from the operating point, 4 ps step), it read band 3 at 0.3 V 5.0 % high and band 0 at 0.3 V 1.3 % high. At 0.85 V and above every band agreed within 0.2 %.

Runs of one band switch each showed the cause. At 0.3 to 0.5 V, where the fixed part of the starving current carries the ring, a band switch disturbs the frequency for two to three periods (+5 % after 1 ns, +0.6 % after 3 ns for band 4 to 3 at 0.3 V). At 0.85 V the same switch settles within one period.

The sweep now skips 3 periods after each switch below 0.55 V and 1.2 periods above, measures two periods, and runs a band again with a longer window when its two periods differ by more than 0.2 %. Bands run from slow to fast, in two groups of eight with their own time step (45 steps in the group's fastest period), so the slow bands are not stepped at the fast bands' rate. At tt the ring sweep takes about 100 CPU seconds.

A second, slower effect remains, the bank history of ring-bench-switch-history.md. The bottom plate of a bank capacitor whose switch turns off starts at 0 V and is pumped up only by the switch's weak conduction, so the band runs slow for microseconds. The sweep turns switches off as it steps from slow bands to fast ones, and each level starts from the operating point, where every off plate sits at 0 V, so the table holds each band as it runs within about 100 ns of its switch. Against runs of one band at 0.9 V started by a ramp of the ring's supply (bias cell on its own supply), which settle to the steady state within 20 ns, the table reads band 0 1.4 % low, band 3 0.8 %, band 8 0.4 % and band 12 0.15 % low (tt, schematic). Band 15, with every switch on, has no such error. The sequencer counts a band 160 ns to 6 us after the search sets it, and the loop deck starts from the operating point too, so the table matches those; a locked loop after many microseconds runs up to 1.4 % faster in the fast bands than the model.

Against runs of one band and point started from the operating point (45 ns, 6 ps step, frequency from 30 to 45 ns), python3 benches/blocks.py --check at tt (schematic) gives: band 0 at 0.5 V +0.62 %, band 8 at 0.6 V -0.17 %, and the six other points (bands 0, 3, 8, 12 and 15 from 0.5 to 1.5 V) within 0.06 %. Band 0 at 0.5 V reads high because its off plates have charged for longer in the sweep than in the 45 ns point run, so the point run is the further of the two from the steady state. With the whole divider in place of its first cell the point runs move by 0.001 % or less.

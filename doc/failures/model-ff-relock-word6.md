# Relock at ff from word 6.12 back to 6.00

With the pump unit at 1.0 uA and R1 at 10 kOhm, the model bench at ff (`signoff sim signoff/delmash.toml model
--corner ff -j 1` on commit 05579bf, schematic) misses relock_time. Word 6.00 locks in band 15 with code 4 at
15.84 us, later than the 13.76 us of most words, and its reach runs from 5.9844 to 10.6719. The 2 % change up to
6.12 relocks in 0.88 us, but the change back to 6.00 recalibrates and takes 13.77 us against 3 us. Every other
change at ff relocks in 0.89 to 1.04 us, and lock_time, bandwidth (1.33 to 2.06 MHz) and phase_margin (60.4 deg at
least) are met there.

The miss does not come from the detector's shorter overlap. A scratch copy of the same tree with the detector's
first overlap delay (W 4 and 2) gave the same recalibration (13.86 us), and its pump bench at ff read 107.6 ps of
static phase against 94.9 ps with the shorter overlap. On commit 49a5553, with only the pump unit doubled, the model
bench stopped at ff in the pulse table run at codes 4, 6 and 8 (ngspice: timestep too small at 187 ns), so no
figure is known between the 0.5 uA unit, for which the datasheet gives a worst ff relock of 1.00 us, and this
tree.

The model's records of that run (model_word_6.0000_0) show the first change relocking and LOCK qualified again at
24.3 us, 0.2 us before the second write. The write back to 6.00 then starts a band search at once, so the sequencer
judged 6.00 to lie outside its reach, while the bench's mirror of the reach puts it 0.26 % inside. Words 6.00 and
6.01 lock about 2 us later than the other calibrations at ff, which is the time of a band move after the trim, and
the same change back to 6.01 (reach from 5.9688) relocks in 0.89 us. The likeliest cause is that the sequencer's
lower reach end after such a move sits slightly above the mirror's, which the bench cannot see ("no calibration
tells whether a band moves after the trim"). This was not confirmed. Not mended.

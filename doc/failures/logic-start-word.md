# A word written in Start cost a second calibration

Software is expected to release reset, write WORD during the 64-cycle Start step and see LOCK within 20 us. The
sequencer held such a word as pending, because BUSY was high, ran the whole calibration at the reset word 12.0, and
restarted at the new word only when that calibration reached LOCK. Run with that sequencer, the logic bench's cold
starts at 6.0 and 9.3 saw two calibrations and no LOCK within 20 us.

Start counts nothing, so nothing has used the word there yet. The sequencer now takes a word written in Start at
once and passes it to the modulator, with no pending word, so the band search already counts at the new word. A
word written later in the calibration still waits for it to end (R2). The unit check in tests/rtl/sequencer_tb.sv
("a word written in Start is taken at once") fails on the old sequencer and passes on the new one, and the logic
bench's cold starts at 6.0 and 9.3 now lock 14.1 us after reset release with one calibration (model, with the
architecture's typical figures).

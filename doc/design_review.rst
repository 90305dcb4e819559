Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the
specification and the plan. Each finding below was worked through with a
concrete case, the plan was fixed, and no limit was eased. A second reading of
the plan added cases R1 to R4, and the review of the first transistor loop
added FL1 to FL12. The last column names the test or run that covers each
finding, or says that the part is not built yet. The ring is now drawn and
extracted (``layout/ring.tcl``). DR1, DR13 and FL12 give figures of the CI run
of commit 0f1989b (``.ci/run`` on a clean clone), on the extracted ring. Unless
a row names another run, the other rows give figures of the CI run of commit
85708a5, on the schematic netlists with estimated wire loads, before the ring
was drawn. The review of the calibrated loop and the drawn ring added CR1 to
CR7, and the review of the plan's changes after it added PC1 to PC4. Their
rows name the runs of ``doc/failures/ring-wide-bank.md`` and
``doc/failures/ring-reach-levels.md`` (extracted ring), and most of their
fixes wait for the ring with the wider bank.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A ring sized for 1.6 GHz at typical on the schematic runs near 1.1 GHz
       at ss, and an extracted ring runs at 0.45 to 0.8 of its schematic, so
       the top of the range is lost at ss.
     - Blocks rows
     - Size at the worst corner with wire loads: band 0 at 1.2 V at least
       1.6 GHz at ss, band 15 at 0.5 V at most 0.45 GHz at ff, switching pair
       at minimum length, bank ratio about 3.5.
     - Ring bench at tt, ss and ff (band0_1v2_ghz, band15_0v5_ghz). The
       extracted ring runs band 0 at 1.2 V at 1.81, 1.40 and 2.39 GHz and
       band 15 at 0.5 V at 0.29, 0.29 and 0.33 GHz at tt, ss and ff, about
       0.53 of its schematic's speed, once the fixed MIM unit was given back
       (doc/failures/ring-extracted-speed.md). Its wiring lowers the bank
       ratio to about 2.4 at 0.85 V, and band overlap is 401 to 772 %.
   * - DR2
     - In lock at word 12 clk_div is edge-aligned with clk_ref, so a
       synchronised copy of the reference reads constant and REF_LOST fires.
     - Blocks lock and logic rows
     - A 4-bit Gray counter on clk_ref, synchronised into clk_div; REF_LOST
       after 32 clk_div cycles with no change.
     - rtl/refwatch.sv. Logic bench cases skew_12_0_* and skew_6_5_* (clk_div
       0 and +/-2 ns and +4.9 ns from fb, words 12.0 and 6.5, no REF_LOST in
       lock) and clk_div_50mhz and clk_div_25mhz (a slow clk_div still sees
       the reference move); tests/rtl/refwatch_tb.sv.
   * - DR3
     - A stopped reference stops the clock that would report it, bias and ring
       never start without a reference, and a stopped input can leave the
       reference buffer mid-rail.
     - Blocks logic_failures
     - REF_LOST in the clk_div domain drives the error pin, clears LOCK and
       disables the PFD; bias and ring run from power-up; the reference
       buffer's second stage has hysteresis.
     - Bias bench (startup_ok from a supply ramp at every corner), ring
       bench (every band starts from a supply ramp) and refbuf bench
       (stopped_level_v with the input held at either peak ends at a
       rail). Logic bench cases ref_stop_* (the reference stopped high and
       low in lock, during a count and at each cycle of Close) and ref_absent
       (no reference from power-up: error 1 and LOCK 0 within 2 us).
   * - DR4
     - A lock detector on clk_ref that samples clk_div counts an alias.
     - Blocks lock and logic rows
     - Counters clocked by clk_div inside windows from clk_ref through
       synchronisers, results by handshake; clk_div constrained at 4 ns.
     - rtl/counter.sv, rtl/sequencer.sv. Logic bench case clk_div_250mhz (a
       search step with clk_div near 250 MHz) and the skew cases; the flow's
       4 ns constraint is not built yet.
   * - DR5
     - A band search at the rounded word leaves vctrl near 0.55 V, where the
       oscillator gain is a quarter of the trimmed value (0.40 MHz, 42 degrees).
     - Blocks bandwidth, phase_margin, relock_time
     - Count with the MASH at the requested word, add a nearest-band step, trim
       at 0.75 and 0.95 V, keep the vctrl part of the ring current at 70 % or
       more at 0.85 V.
     - Model bench at tt, ss and ff: words 6.00 to 12.00 lock with
       bandwidth 1.21 to 2.49 MHz and margin at least 59.4 degrees at the
       code and band that the sequencer chose. The ring's vctrl share is set
       in its schematic.
   * - DR6
     - A beta-multiplier pump unit gives Icp R1 from 0.73 to 1.49 of nominal
       over corners, and a fallback code gives 0.85 or 3.1 MHz.
     - Blocks bandwidth at ss and ff
     - Pump unit from a V/R reference on res_high_po matched to R1, a 6-bit DAC
       of 0.5 uA units, code clamped to 1..63.
     - Bias bench prints unit_r1_mv, 9.96, 9.46 and 10.45 mV at tt, ss
       and ff against 10 mV within 10 %. The pump's DAC of 0.5 uA units is
       in its schematic. rtl/sequencer.sv clamps the code to 1..63; the model
       bench runs the trimmed code at every word and corner (codes 6 to 9 at
       tt, 11 to 15 at ss, 4 to 7 at ff) and the fault pump_mirror_half
       (DAC unit mirror at half ratio) fails spec:bandwidth.
   * - DR7
     - No block makes the forcing voltages, and an NMOS switch cannot pass
       1.0 V at ss.
     - Blocks bandwidth
     - The vforce block, a res_high_po ladder with transmission gates onto
       vctrl and C1, off in lock.
     - vforce bench and the rows vforce_settle and vforce_error of
       signoff/delmash.toml. vctrl settles within 1 mV in 172, 226 and
       128 ns at tt, ss and ff. The model carries vforce as the measured
       ladder resistance and tap levels (benches/blocks.py, vforce).
   * - DR8
     - MASH quantisation jitter was budgeted five times too small.
     - Degrades jitter margin
     - fc target 1.5 MHz; the noise bench adds the MASH term and the pump
       mismatch folding at the worst fractional word.
     - Noise bench and its known-answer test, not built yet.
   * - DR9
     - Subtracting the modulator phase from the PFD error leaves a residue of
       80 to 100 ps near word 6 at ss, so relock to 100 ps is never seen.
     - Blocks relock_time at ss
     - The model subtracts the modulator phase filtered by the fitted loop.
     - Model bench: relock_us for 2 % changes within a band, both
       directions, judged on the residual after the modulator phase filtered
       by the fitted loop (benches/model.py); 6.01 to 6.1302 at ss relocks in
       1.53 us. At ff, words 6.0 to 6.5 lock in band 15 below its reach and
       recalibrate instead (signoff/pending, model_ff_low_words).
   * - DR10
     - Small word steps add up and walk vctrl out of the band while LOCK holds.
     - Wrong LOCK pin
     - Direct changes only inside the band's reach from the trim counts; a slip
       sum recalibrates at +/- 3; a 16-window time-out sets NO_LOCK.
     - Logic bench cases word_in_reach, word_out_of_reach, ramp_dr10 (a walk
       of 14 steps of -2.9 %), ramp_capped_1pct, ramp_capped_4pct and
       single_step_3pct; the model bench runs each word's reach edges (FL6).
   * - DR11
     - The band search never counts band 0, and NO_BAND can fire at legal
       words.
     - Blocks the failed-calibration case
     - Recount the chosen band, at an extreme band with vctrl at 1.15 or
       0.55 V; NO_BAND only when the target is still out of reach.
     - Logic bench cases band0_slow_15pct, band0_slow_30pct,
       band15_fast_30pct (recount of an extreme band), no_band and
       trim_flat, trim_negative (TRIM_FAIL when c2 - c1 is not positive).
   * - DR12
     - A single-pair replica amplifier saturates below 0.75 V at ss, and charge
       sharing gives 0.5 to 0.9 ns of static phase.
     - Blocks static_phase_mismatch
     - A complementary input pair holding the dump node within 5 mV from
       0.35 V to vdd - 0.35 V.
     - The pump's replica amplifier has NMOS and PMOS input pairs. The
       pump bench prints dump_offset_mv beside static_phase_ps over 16
       mismatch samples at every corner (worst 3.98, 3.62 and 4.00 mV). The
       crossings are not run.
   * - DR13
     - A fault planted on bit 0 or 1 of one bank stage leaves the overlap far
       above 25 %, so the fault check could not fail.
     - Blocks CI
     - Plant the fault on bit 3; overlap_pct is signed and taken in code
       order.
     - benches/bands.py takes overlap_pct signed and in code order.
       tests/test_bands.py covers a swapped pair in both orders, a missing
       band and a garbled line. The planted fault bank_switch_off ties off
       bit 3's switch in stage 1 and fails band_overlap at -489 to -1122 %.
   * - DR14
     - The CI time table was mis-added.
     - Degrades margin
     - Rebuild the table from point counts and measure the loop's real rate.
     - The README's CI section lists each bench's measured CPU minutes
       at every corner and the wall time of a whole CI run.
   * - R1
     - At word 7.5 the moduli cross 7/8. The bypassed third divider cell keeps
       running, so a division of 8 can end after 4 cycles.
     - Blocks fractional words 6 to 9
     - Hold the third cell in its start-of-cycle state while it is bypassed,
       and count every period of sequences that cross 7/8.
     - circuits/divider.spice holds the third cell through its enable
       while m3 is 0. The divider bench counts every period of modulus
       sequences across 7 and 8 into wrong_moduli (0 at tt, ss and ff).
       The loop at fractional words is not built yet.
   * - R2
     - A word written between the two trim counts sets ICP from a difference
       of 14 instead of 36, so the loop locks near 3.5 MHz with no error.
     - Blocks bandwidth
     - Freeze the MASH word while BUSY, keep a new word pending and restart
       calibration with it.
     - Logic bench cases word_in_search and word_in_trim: the new word waits
       and restarts calibration when the running one ends.
   * - R3
     - The noise budget leaves out the bias line, whose noise moves all three
       ring stages together and can reach 28 ps at 0.6 GHz.
     - Degrades jitter margin
     - Carry the bias cell's output noise through the ring's current
       sensitivity into jitter_ps, with a budget line of its own, and filter
       the ring's bias line if needed.
     - Noise bench with the bias cell, not built yet.
   * - R4
     - A reference that stops after the divider is halted for its restart
       leaves clk_div without edges, so REF_LOST never rises.
     - Blocks logic_failures
     - Make the restart a pulse that the ring clock ends by itself.
     - rtl/sequencer.sv makes the restart a pulse that clk_div ends. Logic
       bench cases ref_stop_close_high and ref_stop_close_low stop the
       reference at each cycle of Close, in the restart cycle and in the one
       after it.
   * - FL1
     - vctrl carries the replica amplifier's input capacitance (0.37 to
       0.66 pF), so C2 grows to 1.6 to 1.9 pF and the margin at fc 3 MHz
       falls to 44 to 48 degrees.
     - Blocks phase_margin
     - C2 is 0.93 pF (one 21.4 um plate) and the amplifier's inputs are NMOS
       W24/L2 nf6 and PMOS W48/L2 nf12; the model carries the vctrl
       capacitance measured by an AC run.
     - Model bench: cvctrl_pf 0.23 to 0.34 pF and c2_total_pf 1.19, 1.31
       and 1.08 pF at tt, ss and ff; pm_3mhz_deg (the loop forced to fc
       3 MHz) 59.5, 55.7 and 61.9 degrees (doc/failures/filter-c2-amplifier-load.md).
   * - FL2
     - The pump bench and the loop disagree on static phase.
     - Decides static_phase
     - The loop bench prints drift_ps, the phase drift over its last 500 ns;
       the difference is explained by run.
     - doc/failures/loop-static-phase-fl2.md separates the difference into
       the pump code, the real edges with the package supply, and charge
       still flowing at the end, each from a run; the model bench now
       measures the pump's pulse charge at the code the loop uses.
   * - FL3
     - The detector's reset pulse is 357 ps at ss.
     - Degrades static phase and noise
     - The reset delay inverters are removed from the detector.
     - Pump bench: reset_pulse_ps 194, 247 and 144 ps at tt, ss and ff
       (sample 1 of the CI run of commit 85708a5), and charge_m10_fc,
       charge_0_fc and charge_p10_fc, which rise through -0.156, -0.062 and
       +0.025 fC at ff, so there is no dead zone
       (doc/failures/pfd-reset-width.md).
   * - FL4
     - The retimer's hold is never measured.
     - Degrades margin
     - The divider bench measures setup and hold for every modulus with the
       ring's own edges.
     - Rows retime_setup, retime_hold and retime_slips: setup 184.5, 263.1
       and 122.3 ps, hold 33.1, 37.9 and 24.8 ps, no slips at tt, ss and ff.
   * - FL5
     - The replica amplifier's step check stops at 1.3 V.
     - Cosmetic
     - Step checks at 0.35 V, 0.85 V and vdd - 0.35 V.
     - Bench pump_amp and the row amp_overshoot (at most 20 %): worst 8.1 %
       at ff.
   * - FL6
     - The ring benches use an ideal 10 uA bias, and a word inside a band's
       reach may meet the gain's fall above 0.85 V at ss.
     - Could block bandwidth at ss
     - Ring, tuning and divider benches are fed from the bias cell; a band's
       reach ends at c2 - d/4 above and c1 - d/4 below.
     - Model bench: bandwidth at both reach edges of word 9.0 at every
       corner (reach_fc_low_mhz 1.14, 1.07, 1.17; reach_fc_high_mhz 2.87,
       2.51, 2.81; reach_pm_deg at least 58.7) (doc/failures/model-reach.md).
       The ring at the crossings is run at ss -40 C and ff 125 C only
       (signoff/pending, crossings).
   * - FL7
     - Each loop corner ran 32 CPU minutes and CI 200 CPU minutes.
     - Blocks landing on a smaller machine
     - One transistor run a corner serves lock and agreement, KLU in
       transient decks, the pump bench one ngspice run a sample, rows
       ordered longest first.
     - The README's CI section gives each bench's CPU minutes at every
       corner from the CI run.
   * - FL8
     - The loop's spur figure sees no supply or logic load.
     - Spur optimistic
     - clk_div loaded with an inv_2, a clkbuf_1 and 10 fF; vdda through
       0.25 Ohm and 4 nH with 300 pF and 0.5 Ohm of decoupling (an estimate
       until the layout exists).
     - Loop bench: ref_spur_dbc -43.1, -41.8 and -43.9 dBc at tt, ss and ff
       against -74 to -78 dBc without the supply network.
   * - FL9
     - The main bench is not a deck, and the schematics have no wires.
     - Cosmetic
     - benches/loop.sp is a plain deck with a parameter include written by
       benches/loop.py.
     - Reading benches/loop.sp. The schematics of the ring, pump and
       detector still reach their nets through labels and have no title
       (signoff/pending, schematic_wires).
   * - FL10
     - Lock was judged while the frequency step still settled.
     - Blocks lock_all
     - The reference steps 0.5 % at 0.6 us and the run ends at 2.4 us.
     - Loop bench: locked at tt, ss and ff.
   * - FL11
     - An 8-cycle mean failed an exact model.
     - Blocks both agreement rows
     - The detector's error is compared cycle by cycle in both records, the
       transistor figures first.
     - tests/test_agree.py: identical records score 0 %, twice and half the
       gain fail, both orders, a short or garbled record fails. Loop bench:
       phase_step_agree_pct and freq_step_agree_pct within 20 % at tt, ss
       and ff.
   * - FL12
     - The bank fault cannot reach its row once the ring is drawn, and band 0
       at 1.2 GHz and 1.2 V is too low a bar.
     - Blocks CI and lock at ss
     - Band 0 at 1.1 V at least 1.21 GHz at ss, a row of the project's own;
       the fault patches the layout script and the schematic together.
     - Row band0_reach on the extracted ring: 1.757, 1.367 and 2.317 GHz
       at tt, ss and ff (ring bench). The fault bank_switch_off patches
       layout/ring.tcl and circuits/ring.sch together; LVS still matches and
       band_overlap fails at every corner. bank_via_missing, a via left out
       of the layout script, fails lvs in signoff/delmash_ring.toml.
   * - CR1
     - Relock within a band holds only at the words the model bench keeps:
       word 9.0 at ss lies outside band 4's reach, words 6.0 to about 7.3
       at ff lie below band 15's, and the bench leaves a change that
       recalibrates out of relock_us.
     - Blocks relock_time at ss and ff
     - A wider bank (band 0 over band 15 about 3.6 or more at 0.85 V), a
       gain near 0.8 f per volt over a reach of 0.65 to 1.05 V, and a model
       bench that counts every change from a calibrated word.
     - Not mended (signoff/pending, relock_in_band). Four wider banks were
       drawn and extracted: ratio 5.3 to 6.0, and band_overlap missed at ss
       (-0.3 to -15 % on the pair of bands 0 and 1, -199 % with bands out
       of order) while the nearest band held the word plus and minus 2 % at
       tt and ff and within 0.6 % at ss (ring-wide-bank.md).
   * - CR2
     - The routes from the ring's pins to the output buffer and the retimer
       carry no load, and about 5 fF on each node costs band 0 some 16 % at
       ss.
     - Blocks band search at word 12 at ss once the top is drawn
     - 5 fF on p1 and p2 in delmash_core and every bench that holds the ring.
     - Not built (signoff/pending, route_loads). A ring bench variant with
       the loads gave band 0 at 1.1 V 1.234 GHz at ss and 1.581 GHz at tt
       against 1.367 and 1.757 GHz without (ring-reach-levels.md).
   * - CR3
     - The pump's pulse charges are measured at the code of word 12 alone,
       and the mismatch samples run at code 14, which no word uses.
     - frac_spur and most static phase figures are not measured
     - Pulse tables at the lock codes, and the 16 samples at the lock codes
       of words 6 and 12.
     - Not built (signoff/pending, pulse_codes). To be covered by the model
       bench's pulse tables at both ends of each corner's code range and the
       pump bench at those codes (PC3).
   * - CR4
     - div_restart leaves the logic, but neither the divider nor the core has
       a restart port.
     - lock_us and the slip rule are judged from a start that the hardware
       cannot make
     - A divider restart that holds the first cell and the modulus load until
       a ckbuf edge, on the core and the top.
     - Not built (signoff/pending, divider_restart). To be covered by the top
       with its logic on transistors (top_with_logic) and a model bench sweep
       of the Close instant over 10 ns.
   * - CR5
     - The logic bench's parameter file was fitted to the schematic ring
       before the ring was drawn.
     - The logic's cases may hide a miss
     - The file is regenerated from the extracted ring and records the sha256
       of each circuit and layout source; the logic bench fails, naming the
       files, when the checkout differs.
     - tests/test_fit.py and tests/test_logic_bench.py (a changed circuit
       file, a missing layout script and a file with no record each fail
       before any case). tests/cases/model_tt.params regenerated by
       ``make cases`` on the extracted ring (lock 14.04 to 14.19 us at tt);
       the logic bench passes its 41 cases on it.
   * - CR6
     - The 300 pF of vdda decoupling behind the spur figure, about
       37,000 um2 as MOS capacitance, has no area.
     - The spur and the area cannot both hold
     - The decoupling in the area budget and the datasheet.
     - Not built (signoff/pending, decoupling_area). To be covered by the
       loop bench with the decoupling that the drawn top holds.
   * - CR7
     - The trim sets fc at 1.27 to 2.40 MHz, 1.87 MHz at word 6 at tt, where
       the modulator's quantisation alone gives about 26 ps rms.
     - Puts the jitter row at risk near word 6
     - Trim for fc near 1.3 MHz at every word and corner, at least 1.05 MHz
       at every reach end.
     - Not mended (signoff/pending, trim_bandwidth); it waits for the ring
       with the flatter gain of CR1.
   * - PC1
     - A 2 % change outward from a reach edge always recalibrates.
     - Would fail relock_time whatever the ring does
     - Changes start from calibrated words only; a reach edge is judged for
       bandwidth, margin and a change back inside.
     - Not built (signoff/pending, relock_in_band). The model bench judges the
       reach edges of word 9.0 alone.
   * - PC2
     - With the code of the calibrated word, fc falls as 1/N across a reach
       and under 1 MHz at the top of a fast band's reach.
     - Blocks bandwidth at reach tops
     - Scale the pump code with the word for every word taken inside the
       reach.
     - Not built (signoff/pending, relock_in_band).
   * - PC3
     - The pump bench cannot know the lock codes, which come from the model
       bench and move.
     - static_phase_mismatch measures codes that no word uses
     - Each corner's lock code range in one committed file, the pump samples
       at both ends, and the model bench failing on a code outside it.
     - Not built (signoff/pending, pulse_codes). To be covered by a model run
       with K_TRIM moved by 30 %, which must fail and name the code.
   * - PC4
     - A full word sweep in CI passes the CPU aim.
     - CI passes its aim
     - Calibrate in CI at the words either side of each band change; sweep
       words 6.00 to 12.00 in steps of 0.1 as a make target with recorded
       results.
     - Not built (signoff/pending, word_sweep).

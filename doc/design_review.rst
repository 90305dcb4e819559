Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the
specification and the plan. Each finding below was worked through with a
concrete case, the plan was fixed, and no limit was eased. A second reading of
the plan added cases R1 to R4, and the review of the first transistor loop
added FL1 to FL12. The last column names the test or run that covers each
finding, or says that the part is not built yet. Unless a row names another
run, its figures come from the CI run of commit 85708a5 (``.ci/run`` on a clean
clone), on the schematic netlists with estimated wire loads, before the ring
was drawn.

The review of the calibrated loop and the drawn ring added CR1 to CR7, and the
review of the plan's changes after it added PC1 to PC4. The ring is now drawn
and extracted (``layout/ring.tcl``) with the bank of attempt 7 of
``doc/failures/ring-wide-bank.md`` (MIM units of 1.35 um) and 5 fF of route
load on p1 and p2. The sequencer's reach runs from vctrl 0.70 to 1.00 V and
K_TRIM is 576. CR1 to CR3, CR5 to CR7 and PC1 to PC4 are built, and CR4 is
built in the divider and the top but not in the model. The noise bench (DR8,
R3), the pump data at the lock codes (CR3, PC3) and the divider's restart (CR4)
give their figures from runs on the sources of the commit that carries this
text. The rows that cite the present design give figures of
runs on commit 098809a with the divider bench's slow-period fix, on the
extracted ring: the ring bench (``signoff sim signoff/delmash.toml ring
--corner C``), the model bench fitted to block runs on that ring (``signoff
sim signoff/delmash.toml model --corner C``) and the word sweep (``make
sweep``, which writes ``doc/word_sweep.md``). Still open are the trim's aim
of 1.3 MHz (CR7) and the crossings. At ff 125 C 1.71 V the ring misses
range_low (CR1) and the model's bandwidth exceeds 3 MHz (FL6), and at ss
-40 C 1.71 V the model bench stops on a vforce tap (DR7).

The review of the jitter estimate and of CI's time added RR1 to RR7, and the
review of the plan's changes after it PJ1 to PJ5. Their figures come from
``signoff sim signoff/delmash.toml BENCH --corner C`` runs on the pump, vforce,
divider and noise sources of the commit that carries this text, as each row
names. RR3, RR7, PJ2 and PJ4 and the ring's part of RR5 are built by the next
changes.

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
     - Size at the worst corner with wire and route loads, judged at the ends
       of the sequencer's reach: band 0 at 1.00 V at least 1.2 GHz
       (range_high) and band 15 at 0.70 V at most 0.6 GHz (range_low) at
       every corner, switching pair at minimum length, bank ratio 2.8 to 3.2
       at 0.85 V (CR1).
     - Ring bench at tt, ss and ff on the extracted ring with route loads.
       Band 0 at 1.00 V (range_high) runs 1.988, 1.606 and 2.496 GHz, band
       15 at 0.70 V (range_low) 0.422, 0.366 and 0.537 GHz, and band 0 at
       1.1 V (band0_reach) 2.092, 1.658 and 2.664 GHz at tt, ss and ff. The
       bank ratio at 0.85 V is 3.03, 3.20 and 2.82, and band_overlap is
       119.5, 31.3 and 132.5 %. At the crossings the ring meets every row at
       ss -40 C and misses range_low at ff 125 C 1.71 V (CR1).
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
     - Model bench at tt, ss and ff: every calibrated word, 2 % change and
       reach end locks with bandwidth 1.255 to 1.921, 1.116 to 1.915 and
       1.336 to 2.053 MHz and margin at least 62.46, 61.9 and 60.44 degrees
       at the band and code that the sequencer chose. The word sweep
       (``make sweep``) puts fc at 1.54 to 1.82, 1.48 to 1.81 and 1.63 to
       2.06 MHz over words 6.00 to 12.00 in steps of 0.1. The ring's vctrl
       share was not measured on the present ring; an earlier ring with the
       same fixed part read 57 to 63 % (doc/failures/ring-vctrl-share.md).
   * - DR6
     - A beta-multiplier pump unit gives Icp R1 from 0.73 to 1.49 of nominal
       over corners, and a fallback code gives 0.85 or 3.1 MHz.
     - Blocks bandwidth at ss and ff
     - Pump unit from a V/R reference on res_high_po matched to R1, a 6-bit DAC
       of 1.0 uA units (0.5 uA before PJ1), code clamped to 1..63.
     - Bias bench prints unit_r1_mv, 9.96, 9.46 and 10.45 mV at tt, ss
       and ff against 10 mV within 10 % (CI run of commit 85708a5). The
       pump's DAC of 1.0 uA units is in its schematic (PJ1). rtl/sequencer.sv
       clamps the code to 1..63, also when it scales the code with the word
       (PC2). The word sweep (``make sweep``) locks with codes 6 to 9 at tt,
       9 to 16 at ss and 4 to 7 at ff. The planted fault pump_mirror_half
       (DAC unit mirror at half ratio) is listed in signoff/delmash.toml to
       fail spec:bandwidth.
   * - DR7
     - No block makes the forcing voltages, and an NMOS switch cannot pass
       1.0 V at ss.
     - Blocks bandwidth
     - The vforce block, a res_high_po ladder with transmission gates onto
       vctrl and C1, off in lock.
     - vforce bench and the rows vforce_settle and vforce_error of
       signoff/delmash.toml. vctrl settles within 1 mV in 172, 226 and
       128 ns at tt, ss and ff (CI run of commit 85708a5). The model carries
       vforce as the measured ladder resistance and tap levels
       (benches/blocks.py, vforce). At the crossing ss -40 C 1.71 V the model
       bench (``--at temp=-40``) stops, because the transmission gate onto
       vctrl at the 0.95 V tap (0.90 V at 1.71 V) measures 138 kOhm, over the
       bench's bound of 100 kOhm (signoff/pending, crossings).
   * - DR8
     - MASH quantisation jitter was budgeted five times too small.
     - Degrades jitter margin
     - fc target 1.5 MHz; the noise bench adds the MASH term and the pump
       mismatch folding at the worst fractional word.
     - Noise bench (``benches/noise.py``) at words 6 + 1/64, 6.5, 11.5 and
       12 - 1/64 at tt, with the MASH line and the folding of the measured
       up and down mismatch through the fitted loop: 22.1, 22.5, 12.5 and
       11.0 ps, folding 0.5 ps or less. Its tests reproduce the formula within
       5 % for a stated loop, zero for a zero fraction, 63 urad for 100 fs at
       100 MHz and -167 dBc/Hz, and 5.2 MHz for the chatter threshold. The
       jitter row is missed (57.2 ps, signoff/pending).
   * - DR9
     - Subtracting the modulator phase from the PFD error leaves a residue of
       80 to 100 ps near word 6 at ss, so relock to 100 ps is never seen.
     - Blocks relock_time at ss
     - The model subtracts the modulator phase filtered by the fitted loop.
     - Model bench: relock_us counts every 2 % change from each calibrated
       word (6.01 among them), both directions, with its whole time. It is
       judged on the residual after the modulator phase filtered by the loop
       held at the end of the change (benches/model.py,
       doc/failures/model-recalibrated-relock.md). relock_us reads 1.19 to
       1.23, 1.50 to 1.64 and 0.90 to 1.00 us at tt, ss and ff, and no
       change recalibrates.
   * - DR10
     - Small word steps add up and walk vctrl out of the band while LOCK holds.
     - Wrong LOCK pin
     - Direct changes only inside the band's reach from the trim counts; a slip
       sum recalibrates at +/- 3; a 16-window time-out sets NO_LOCK.
     - Logic bench cases word_in_reach, word_out_of_reach, ramp_dr10 (a walk
       of 14 steps of -2.9 %), ramp_capped_1pct, ramp_capped_4pct and
       single_step_3pct; the model bench judges both reach ends of every
       calibrated word (FL6).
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
       bit 3's switch in stage 1. Regenerated for the present ring, it fails
       band_overlap at tt at -304.5 %, since band 8 runs 1.117 GHz and band 7
       0.927 GHz at 0.85 V (extracted ring).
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
     - Noise bench: the bias cell's line is 30.7, 27.1, 20.8 and 19.4 ps at
       words 6 + 1/64, 6.5, 11.5 and 12 - 1/64, and the ring's own nbias and
       pbias chain 41.9 to 25.6 ps, the largest line. A gate filter on the
       bias cell's ring sink and larger ring mirror diodes were tried
       (doc/failures/jitter-ring-bias-flicker.md); jitter stays missed.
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
     - Model bench on the schematic ring (CI run of commit 85708a5):
       cvctrl_pf 0.23 to 0.34 pF and c2_total_pf 1.19, 1.31 and 1.08 pF at
       tt, ss and ff, and pm_3mhz_deg (the loop forced to fc 3 MHz) 59.5,
       55.7 and 61.9 degrees (doc/failures/filter-c2-amplifier-load.md).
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
     - Ring, tuning and divider benches are fed from the bias cell. A band's
       reach runs from c1 - d/4 to c2 + d/4 (d = c2 - c1), vctrl 0.70 to
       1.00 V, clear of the fold and the compression that held no loop over
       0.65 to 1.05 V (doc/failures/model-reach-fold.md).
     - Model bench: fc and margin at both reach ends of every calibrated
       word at tt, ss and ff, lowest fc 1.21, 1.12 and 1.34 MHz. At the
       crossing ff 125 C 1.71 V (``--at temp=125 --at vdd=1.71``) the model
       bench gives bandwidth 1.185 to 3.215 MHz, three figures above 3 MHz,
       and margin at least 59.98 degrees. At ss -40 C it stops on the vforce
       tap (DR7). Both crossings stay open (signoff/pending, crossings).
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
     - Row band0_reach on the extracted ring with route loads: 2.092, 1.658
       and 2.664 GHz at tt, ss and ff (ring bench). The fault bank_switch_off
       patches layout/ring.tcl and circuits/ring.sch together and fails
       band_overlap at tt (DR13). bank_via_missing, a via left out of the
       layout script, fails lvs in ``signoff run signoff/delmash_ring.toml``,
       which passes DRC (Magic and KLayout) and LVS on the present ring.
   * - CR1
     - Relock within a band holds only at the words the model bench keeps:
       word 9.0 at ss lies outside band 4's reach, words 6.0 to about 7.3
       at ff lie below band 15's, and the bench leaves a change that
       recalibrates out of relock_us.
     - Blocks relock_time at ss and ff
     - The ring of attempt 7 of ring-wide-bank.md (MIM units of 1.35 um),
       a reach of vctrl 0.70 to 1.00 V, and a model bench that counts every
       2 % change from a calibrated word with its whole time
       (model-recalibrated-relock.md). The bank ratio at 0.85 V is 2.8 to
       3.2 rather than about 3.6. At this reach the gain of band 0 at ss is
       0.54 f per volt, so its reach spans little more than the step to
       band 1. With the larger steps of a ratio of 3.6 to 4.0, attempt 5
       missed band_overlap at ss (5 % against at least 25 %) and attempt 6
       held it with 0.4 % to spare. Smaller units bring every step to about
       three quarters of attempt 5's (band_overlap 31.3 % at ss), and the
       ring still reaches word 12 plus 2 % and word 6 less 2 % at the reach
       ends. The gain inside the reach is 0.54 to 1.96 f per volt over bands
       and corners, not 0.8.
     - Model bench at tt, ss and ff: no 2 % change recalibrates, and
       relock_us reads 1.19 to 1.23, 1.50 to 1.64 and 0.90 to 1.00 us. The
       word sweep (``make sweep``) finds no change that recalibrates at any
       word, worst relock 1.24, 1.69 and 1.00 us. At the crossing ff 125 C
       1.71 V the ring bench (``--at temp=125 --at vdd=1.71``) reads
       range_low 0.695 GHz against at most 0.6 GHz, and in the model bench
       with the same settings the 2 % changes from words 6.00 to 6.13
       recalibrate (relock up to 13.64 us), because band 15 locks at vctrl
       0.616 V, below its reach. This stays open (signoff/pending,
       crossings).
   * - CR2
     - The routes from the ring's pins to the output buffer and the retimer
       carry no load, and about 5 fF on each node costs band 0 some 16 % at
       ss.
     - Blocks band search at word 12 at ss once the top is drawn
     - 5 fF on p1 and p2 (Cw13 and Cw14) in delmash_core, and the same
       loads in every ring deck (benches/ring.sp, ring_alone.sp,
       ring_tuning.sp and divider.sp) and in the model's block runs.
     - tests/test_blocks.py checks that the ring and divider decks of the
       block runs carry the loads. Ring bench with the loads: band 0 at
       1.00 V runs 1.606 GHz at ss, against the 1.224 GHz that word 12 plus
       2 % needs (DR1).
   * - CR3
     - The pump's pulse charges are measured at the code of word 12 alone,
       and the mismatch samples run at code 14, which no word uses.
     - frac_spur and most static phase figures are not measured
     - Pulse tables at the lock codes, and the 16 samples at the lock codes
       of words 6 and 12.
     - Model bench: pulse tables at both ends of each corner's lock code
       range and halfway between, the middle checked against the ends
       (within 1.2 % at every corner), and every word's code and pump data
       printed. The pump bench runs its 16 samples at both ends, where
       static_phase_mismatch is missed at tt and ff (signoff/pending).
   * - CR4
     - div_restart leaves the logic, but neither the divider nor the core has
       a restart port.
     - lock_us and the slip rule are judged from a start that the hardware
       cannot make
     - A divider restart that holds the first cell and the modulus load until
       a ckbuf edge, on the core and the top.
     - The divider holds for 16 input cycles after a synchronised rising
       restart and counts a fresh cycle at the next edge; the divider bench
       restarts it twice and leaves the restart high, and every first cycle
       counts the registered modulus at tt, ss and ff, and at the
       crossings. The top bench shows the restart on transistors (first
       cycle at modulus 10 after Close) and LOCK 3.22 us after reset
       (row top_lock, run topdiag, 45 CPU minutes against 30, bench_cpu),
       after the logic's bridges lost the band that clocked the logic twice
       (doc/failures/top-lock-pin.md); the model's restart and the Close
       sweep over 10 ns are not built (model_restart_latency).
   * - CR5
     - The logic bench's parameter file was fitted to the schematic ring
       before the ring was drawn.
     - The logic's cases may hide a miss
     - The file is regenerated from the extracted ring and records the sha256
       of each circuit and layout source; the logic bench fails, naming the
       files, when the checkout differs.
     - tests/test_fit.py and tests/test_logic_bench.py (a changed circuit
       file, a missing layout script and a file with no record each fail
       before any case). tests/cases/model_tt.params is regenerated by
       ``make cases`` on the extracted ring of the present design. The logic
       bench passes its 43 cases on it (``signoff sim signoff/delmash.toml
       logic``).
   * - CR6
     - The 300 pF of vdda decoupling behind the spur figure, about
       37,000 um2 as MOS capacitance, has no area.
     - The spur and the area cannot both hold
     - The decoupling in the area budget and the datasheet.
     - The datasheet's area table carries the 300 pF as about 37,000 um2 of
       MOS capacitance. The loop bench keeps it until a top is drawn.
   * - CR7
     - The trim sets fc at 1.27 to 2.40 MHz, 1.87 MHz at word 6 at tt, where
       the modulator's quantisation alone gives about 26 ps rms.
     - Puts the jitter row at risk near word 6
     - K_TRIM 576, with the code scaled with the word inside the reach
       (PC2). The K_TRIM search (``python3 benches/model.py --reach`` on the
       three corners' fitted parameter files) finds that fc near 1.3 MHz at
       the calibrations and at least 1.05 MHz at every reach end cannot both
       hold, since the gain across a reach spans up to 2 to 1. K_TRIM 576
       holds every reach end at 1.122 MHz or more.
     - Model bench: fc at the calibrated words 1.53 to 1.81, 1.47 to 1.76
       and 1.63 to 1.85 MHz at tt, ss and ff, and from 1.21, 1.12 and
       1.34 MHz at the reach ends. The aim of 1.3 MHz is not met
       (signoff/pending, trim_bandwidth), and the jitter near word 6 waits
       for the noise bench (DR8).
   * - PC1
     - A 2 % change outward from a reach edge always recalibrates.
     - Would fail relock_time whatever the ring does
     - Changes start from calibrated words only; a reach edge is judged for
       bandwidth, margin and a change back inside.
     - Model bench at tt, ss and ff. From each calibrated word both reach
       ends are judged for fc, margin and a 2 % change back inside, which
       counts in relock_us, and no change recalibrates (DR9). The change
       from one reach end to the other is printed (end_to_end_recal,
       end_to_end_us) and kept out of relock_us, and a word just outside the
       reach must recalibrate (reach_probe_misses). The word sweep (``make
       sweep``) runs the same checks at every word.
   * - PC2
     - With the code of the calibrated word, fc falls as 1/N across a reach
       and under 1 MHz at the top of a fast band's reach.
     - Blocks bandwidth at reach tops
     - rtl/sequencer.sv scales the pump code with every word taken inside
       the reach, code = round(K_TRIM x word / (calibrated word x
       (c2 - c1))), clamped to 1..63.
     - Model bench: fc at the reach ends from 1.21, 1.12 and 1.34 MHz at tt,
       ss and ff, and the change from one reach end to the other. The word
       sweep (``make sweep``) gives 1.21 to 1.93, 1.11 to 1.88 and 1.38 to
       2.03 MHz at the reach ends.
   * - PC3
     - The pump bench cannot know the lock codes, which come from the model
       bench and move.
     - static_phase_mismatch measures codes that no word uses
     - Each corner's lock code range in one committed file, the pump samples
       at both ends, and the model bench failing on a code outside it.
     - ``benches/lock_codes.txt`` holds each corner's range (5 to 10, 8 to
       17, 4 to 8 at tt, ss and ff), keyed by corner, temperature and
       supply, and the range of the crossing ff, 125 C, 1.71 V (7 to 16).
       The model bench fails on a code outside it, and
       tests/test_model_bench.py shows K_TRIM 30 % low and high failing with
       code 4 and code 11 and the range 5 to 10. Its middle code's pulse
       table is judged against its interpolation from the ends
       (pulse_interpolation, pulse_zero_interpolation).
   * - PC4
     - A full word sweep in CI passes the CPU aim.
     - CI passes its aim
     - Calibrate in CI at the words either side of each band change; sweep
       words 6.00 to 12.00 in steps of 0.1 as a make target with recorded
       results.
     - The model bench calibrates at the words 0.5 % either side of each
       band change and at 6.00, 12.00, 6.01, 9.0, 9.55 and 11.99. It prints
       cpu_s 356.4, 363.5 and 322.6 s at tt, ss and ff (block runs and
       model), above the budget of 5 CPU minutes a corner
       (signoff/pending, bench_cpu). ``make sweep`` runs 61 words a corner
       and writes doc/word_sweep.md.
   * - RR1
     - The noise bench judges four freshly calibrated words at fc 1.61 to
       1.77 MHz, while a word taken by a direct change inside a reach runs
       at fc down to 1.21 MHz, and the ring's bias terms grow about as
       1/fc.
     - The jitter row's figure is not its worst case
     - The noise bench searches the reaches of every band that calibrates a
       word under 7, with the code scaled as the sequencer scales it and
       each trim count one clk_div edge either way, and judges the reach
       ends, each band's lowest crossover and the calibrated words.
     - Noise bench (``signoff sim signoff/delmash.toml noise --corner
       tt``), which prints band, code, vctrl and fc for each case and
       judges the worst. On the merged sources (run noise_tt) the worst case is
       word 6.00 taken directly in band 12 (code 6, vctrl 0.779 V, fc 1.81 MHz)
       with the modulator at 3/8: 62.9 ps against 35, of which the ring's bias
       chain 38.0, the bias cell 33.4 and MASH 36.3 ps. The row stays in
       signoff/pending;
       the ring's bias path that sets it is the next change (RR3).
   * - RR2
     - The MASH term assumes a dithered modulator, while CTRL.DITHER resets
       to 0, and the pump's mismatch folds through its DC mismatch.
     - The worst fraction is not searched, and the figure reads low
     - The bench runs a bit-true model of rtl/mash11.sv at its reset
       setting over the fractions k/64 with a Hann window, folds the
       mismatch through the measured pulse tables, and prints the figure
       with dither on too.
     - Noise bench: the worst case reads 56.6 ps with dither on against 62.9 ps
       at the reset setting, and the white-noise formula would give 23.5 ps of
       MASH against 36.3 ps from the real sequence. tests/test_noise.py matches
       the model's
       sequence edge for edge against the RTL in Icarus
       (tests/rtl/mash11_dump_tb.sv).
   * - RR3
     - The ring's nbias and pbias chain and the bias cell hold most of the
       estimate's variance, and the V-to-I sums into the same diode, so no
       filter can sit there.
     - Blocks the jitter row
     - The ring's starving current from two paths: a fixed part from a bias
       line filtered well below fc, and a control part from the V-to-I
       alone, with mirrors of large area at moderate overdrive.
     - Not built yet. The next change rebuilds the ring's bias and draws
       the ring again; the noise bench's chain and bias lines at the worst
       case and bias start-up at both crossings will cover it.
   * - RR4
     - At the ends of the lock code range the pump's fixed charge error per
       cycle gives 190.1 ps at tt (code 5) and 232.0 ps at ff (code 4)
       against 120.
     - Blocks the static phase row
     - Twice the pump current at lock: R1 halved to 10 kOhm and C1 and C2
       doubled, so that fc, the zero and the pole stay, with the unit
       doubled as PJ1 says. The replica amplifier's output stage runs 40 uA,
       and the detector's overlap delay inverters are three times wider.
     - Pump bench, 16 samples at both ends of each corner's lock code range
       (``benches/lock_codes.txt``). Worst sample at the low and high code
       (commit 05579bf, schematic): 82.3 and 83.4 ps at tt (codes 5 and 10),
       85.3 and 79.5 ps at ss (8 and 17), 94.9 and 44.5 ps at ff (4 and 8),
       against 120; the aim of 90 ps is missed at ff code 4. Dump offset at
       most 4.07 mV.
   * - RR5
     - At the crossings band 15 runs 0.695 GHz at the bottom of its reach
       hot, the 0.95 V vforce tap reaches vctrl through 138 kOhm cold, the
       dump node sits 6.66 mV from vctrl hot and vforce leaks 3.3 nA hot.
     - The IP fails at points inside its specification
     - vforce: half the resistance, the vctrl gates as single lvt nfets
       behind the C1 pairs' middles, whose off vgs is negative. The replica
       amplifier's output stage at 40 uA brings the dump node within 5 mV at
       the hot crossing.
       The ring's range hot waits for the two-path bias of RR3.
     - vforce_tap_cold (7.85 kOhm at ss, -40 C, 1.71 V) and vforce_leak_hot
       (0.124 nA at ff, 125 C, 1.71 V) are rows of the project's own.
       dump_offset_hot (3.37 mV, 16 samples at ff, 125 C, 1.71 V, codes 7 and
       16) is a row too. ``make crossings`` runs each block's shortest
       bench, the model and noise benches and the passives against the
       transistors at both crossings and writes doc/crossings.md (run on
       commit 6831ccd, misses listed in signoff/pending, crossings). The ring's part
       (ring_range_ff_hot) stays in signoff/pending for the next change,
       whose ring bench at both crossings covers it.
   * - RR6
     - CI ended seven minutes inside its two hours, because the top bench
       started behind the locked rows and ran alone, the faults ran after
       the whole spec check on two cores each, and the divider's restart
       block held 320 of the loop deck's 966 transistors.
     - A slightly slower machine fails CI on time alone
     - The top bench in ``signoff/delmash_top.toml``, which ``.ci/run``
       starts beside the main configuration; each fault aimed at one row
       at one corner (bandwidth_tt and band_overlap_tt and their ss and ff
       rows), so that all seven run at once on one core each; the ring's
       configuration beside them. A restart of TSPC flops with a ripple
       window count (129 transistors in place of 320) took the loop bench at
       tt from 36.4 to 23.8 CPU minutes, but stopped the model and loop
       benches at ff in their operating point in CI, so the divider keeps
       its kit flip-flops (doc/failures/divider-restart-tspc-operating-point.md).
       A restart of static flops (198 transistors) was slower in the loop
       bench and missed a restart at the cold crossing
       (doc/failures/divider-restart-static-operating-point.md).
       ``.option bypass=1`` moved the divider's and the loop's figures past
       their repeatability and is not used (doc/bypass.md). In the top deck
       XSPICE lowers trtol to 1, which sets its step; with trtol kept at 7
       LOCK rose one lock window later, so it stays at 1
       (doc/failures/top-bench-cpu.md). The main configuration runs at a
       lower priority than the top bench.
     - The CI log's wall time and each bench's CPU seconds, which
       ``.ci/cpu_sum.py`` prints with their sum. The loop and top benches
       stay over their budgets (signoff/pending, bench_cpu).
   * - RR7
     - The logic's power and area are vectorless estimates far over the
       plan (5.70 mW, 23,794 um2).
     - The IP's power figure holds an unmeasured logic share
     - The logic's power from the switching activity of a simulation in
       lock, and clock enables that stop the calibration counters in lock.
     - Not built yet (signoff/pending, logic_power); the next changes
       after the ring's bias build it, and the flow bench will print the
       activity-based power with its source.
   * - PJ1
     - With R1 halved and the 0.5 uA unit kept, K_TRIM would have to rise
       past what rtl/sequencer.sv can hold (768).
     - Blocks the logic, the flow, the model and the top bench
     - The unit doubles to 1.0 uA by halving the V/R reference resistor
       with R1, so unit current times R1 stays 10 mV, and the codes,
       K_TRIM 576 and the lock code ranges stay. The DAC sources double in
       width for their headroom.
     - The logic elaborates with K_TRIM 576 unchanged (``make test``, logic
       and top benches); the bias bench prints unit_r1_mv 9.95, 9.45 and 10.45
       mV at tt, ss and ff; the
       model bench prints fc at every reach end.
   * - PJ2
     - A fixed path filtered well below fc settles in 0.5 to 1.5 us, while
       the ring, divider and tuning benches measure 25 to 45 ns after a
       supply ramp.
     - The ring rows and the jitter line would not be honest
     - A start-up bypass opened by a timer, the sequencer held in Start
       until the bias reports ready, benches that start from the operating
       point, and the fixed path's transfer from an AC run.
     - Not built yet; it comes with the two-path bias of RR3 in the next
       change, whose ring bench prints the drift after a band switch and
       after the bypass opens.
   * - PJ3
     - With C1 doubled the forcing source's RC settling would reach about
       344, 452 and 256 ns at tt, ss and ff and 544 ns at ss, -40 C.
     - Fails vforce_settle, and the trim would count on an unsettled vctrl
     - Half the forcing path's resistance (ladder units of two 125 Ohm
       stripes, gates twice as wide), with the ladder released 30 to 55 ns
       after its gates.
     - vforce bench: vforce_settle 187.3, 252.5 and 135.9 ns at tt, ss and
       ff and 261.4 and 149.2 ns at the cold and hot crossings, against
       320 (schematic, commit 37bb7a0); vforce_error at most 0.23 mV.
   * - PJ4
     - A gain of 0.5 f per volt leaves band 0's reach short of band 1's
       with the reach of 0.70 to 1.00 V.
     - Fails band_overlap between bands 0 and 1
     - A gain floor of 0.66 f per volt inside the reach at every corner and
       crossing, set by the control path of the two-path bias.
     - Not built yet; the next change's ring bench prints the gain of every
       band at every corner and both crossings.
   * - PJ5
     - The CPU budgets summed past the plan's own bound.
     - CI could not meet its bound with every bench inside its budget
     - The budgets rebuilt from measured figures to about 246 CPU minutes
       with the faults and the ring's configuration, against 260.
     - The CI log: ``.ci/cpu_sum.py`` prints each bench's CPU seconds and
       their sum, and signoff/pending (bench_cpu) names each bench still
       over its budget.
   * - DC1
     - The documents left the bandwidth's definition unsaid and omitted two
       hot use conditions.
     - Misleads a reader
     - fc defined as the open loop's unity-gain frequency, and both
       conditions stated.
     - README and datasheet, signoff/pending (ring_range_ff_hot).

Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the
specification and the plan. Each finding below was worked through with a
concrete case, the plan was fixed, and no limit was eased. A second reading of
the plan added cases R1 to R4. The last column names the test or run that covers
each finding, or says that the part is not built yet.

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
     - Ring bench at tt, ss and ff (band0_1v2_ghz, band15_0v5_ghz). On the
       schematic with wire loads band 0 at 1.2 V runs at 1.84 GHz at ss and
       band 15 at 0.5 V at 0.37 GHz at ff. The bank ratio is 2.75 to 3.1,
       under the planned 3.5, with band overlap above 180 %. The extracted
       ring is not built yet.
   * - DR2
     - In lock at word 12 clk_div is edge-aligned with clk_ref, so a
       synchronised copy of the reference reads constant and REF_LOST fires.
     - Blocks lock and logic rows
     - A 4-bit Gray counter on clk_ref, synchronised into clk_div; REF_LOST
       after 32 clk_div cycles with no change.
     - Logic bench, not built yet.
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
       rail). The logic cases are not built yet.
   * - DR4
     - A lock detector on clk_ref that samples clk_div counts an alias.
     - Blocks lock and logic rows
     - Counters clocked by clk_div inside windows from clk_ref through
       synchronisers, results by handshake; clk_div constrained at 4 ns.
     - Logic bench and flow, not built yet.
   * - DR5
     - A band search at the rounded word leaves vctrl near 0.55 V, where the
       oscillator gain is a quarter of the trimmed value (0.40 MHz, 42 degrees).
     - Blocks bandwidth, phase_margin, relock_time
     - Count with the MASH at the requested word, add a nearest-band step, trim
       at 0.75 and 0.95 V, keep the vctrl part of the ring current at 70 % or
       more at 0.85 V.
     - Model over words 6.00 to 12.00, not built yet. The ring's vctrl share
       is set in its schematic.
   * - DR6
     - A beta-multiplier pump unit gives Icp R1 from 0.73 to 1.49 of nominal
       over corners, and a fallback code gives 0.85 or 3.1 MHz.
     - Blocks bandwidth at ss and ff
     - Pump unit from a V/R reference on res_high_po matched to R1, a 6-bit DAC
       of 0.5 uA units, code clamped to 1..63.
     - Bias bench prints unit_r1_mv, 9.96, 9.46 and 10.45 mV at tt, ss
       and ff against 10 mV within 10 %. The pump's DAC of 0.5 uA units is
       in its schematic. The code clamp belongs to the sequencer and the
       model cases belong to the model, both not built yet.
   * - DR7
     - No block makes the forcing voltages, and an NMOS switch cannot pass
       1.0 V at ss.
     - Blocks bandwidth
     - The vforce block, a res_high_po ladder with transmission gates onto
       vctrl and C1, off in lock.
     - vforce bench and the rows vforce_settle and vforce_error of
       signoff/delmash.toml. vctrl settles within 1 mV in 175, 230 and
       130 ns at tt, ss and ff. The model's use of this settling is not
       built yet.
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
     - Model relock from 6.01 to 6.13 at ss, not built yet.
   * - DR10
     - Small word steps add up and walk vctrl out of the band while LOCK holds.
     - Wrong LOCK pin
     - Direct changes only inside the band's reach from the trim counts; a slip
       sum recalibrates at +/- 3; a 16-window time-out sets NO_LOCK.
     - Logic bench, not built yet.
   * - DR11
     - The band search never counts band 0, and NO_BAND can fire at legal
       words.
     - Blocks the failed-calibration case
     - Recount the chosen band, at an extreme band with vctrl at 1.15 or
       0.55 V; NO_BAND only when the target is still out of reach.
     - Logic bench, not built yet.
   * - DR12
     - A single-pair replica amplifier saturates below 0.75 V at ss, and charge
       sharing gives 0.5 to 0.9 ns of static phase.
     - Blocks static_phase_mismatch
     - A complementary input pair holding the dump node within 5 mV from
       0.35 V to vdd - 0.35 V.
     - The pump's replica amplifier has NMOS and PMOS input pairs. The
       pump bench prints dump_offset_mv beside static_phase_ps over 16
       mismatch samples at every corner (worst 2.9, 3.0 and 2.8 mV). The
       crossings are not run.
   * - DR13
     - A fault planted on bit 0 or 1 of one bank stage leaves the overlap far
       above 25 %, so the fault check could not fail.
     - Blocks CI
     - Plant the fault on bit 3; overlap_pct is signed and taken in code
       order.
     - benches/bands.py takes overlap_pct signed and in code order.
       tests/test_bands.py covers a swapped pair in both orders, a missing
       band and a garbled line. The planted bit-3 fault is not built yet.
   * - DR14
     - The CI time table was mis-added.
     - Degrades margin
     - Rebuild the table from point counts and measure the loop's real rate.
     - The README's CI section lists each bench's measured CPU minutes
       at tt and the wall time of a whole CI run.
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
     - Logic bench cases that write WORD during the search and between the
       trim counts, not built yet.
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
     - Logic case that stops the reference at each cycle of the Close step,
       not built yet.

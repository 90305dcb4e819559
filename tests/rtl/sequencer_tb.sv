// Sequencer testbench with an ideal counter

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real FREF = 100.0e6;
    localparam int  RESULT_DELAY = 5;

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b1;
    logic       manual = 1'b0;
    logic       recal = 1'b0;
    logic [19:0] word = 20'hC_0000;
    logic       word_write = 1'b0;
    logic [3:0] manual_band = 4'd8;
    logic [5:0] manual_icp = 6'd14;
    logic       ref_lost = 1'b0;

    logic       boundary;
    logic       count_valid = 1'b0;
    logic [9:0] count = 10'd0;

    logic       word_take;
    logic [19:0] active_word = 20'hC_0000;
    logic [3:0] band;
    logic [5:0] icp;
    logic       pfd_en;
    logic       force_en;
    logic [4:0] force_sel;
    logic       div_restart;
    logic       lock;
    logic       busy;
    logic       no_band;
    logic       trim_fail;
    logic       no_lock;

    int passed = 0;
    int failed = 0;

    sequencer dut (
        .clk_ref(clk_ref), .rst_n(rst_n),
        .enable(enable), .manual(manual), .recal(recal), .word_upper(word[19:10]), .word_write(word_write),
        .manual_band(manual_band), .manual_icp(manual_icp), .ref_lost(ref_lost),
        .boundary(boundary), .count_valid(count_valid), .count(count),
        .word_take(word_take), .active_upper(active_word[19:8]), .band(band), .icp(icp),
        .pfd_en(pfd_en), .force_en(force_en), .force_sel(force_sel), .div_restart(div_restart),
        .lock(lock), .busy(busy), .no_band(no_band), .trim_fail(trim_fail), .no_lock(no_lock)
    );

    always #5 clk_ref = ~clk_ref;

    // Ring model
    // Band 0 runs at 1.6 GHz at 0.85 V and each band is 13 % slower; the
    // frequency moves by ring_slope per volt, relative to 0.85 V.
    real ring_scale[16];
    real ring_slope = 0.8;
    int  lock_offset = 0;
    bit  late_slip = 1'b0;
    int  lock_windows = 0;
    bit  answer = 1'b1;

    function automatic real tap_volts(input logic [4:0] select);
        case (select)
            5'b00001: return 0.55;
            5'b00010: return 0.75;
            5'b01000: return 0.95;
            5'b10000: return 1.15;
            default:  return 0.85;
        endcase
    endfunction

    function automatic real ring_hz(input int band_index, input real volts);
        return ring_scale[band_index] * 1.6e9 / (1.0 + 0.13 * band_index) * (1.0 + ring_slope * (volts - 0.85));
    endfunction

    function automatic real word_value(input logic [19:0] value);
        return real'(value) / 65536.0;
    endfunction

    function automatic int ideal_count(input int band_index, input real volts, input int cycles,
                                       input logic [19:0] value);
        real counts;
        counts = cycles * ring_hz(band_index, volts) / (word_value(value) * FREF);
        if (counts > 1023.0) return 1023;
        if (counts < 0.0) return 0;
        return $rtoi(counts + 0.5);
    endfunction

    // Answer each window
    // The count of the window that a boundary closes returns a few cycles
    // later, as the handshake does. In lock the loop holds the ring on
    // frequency, so the count is the window length plus lock_offset.
    int cycles_since_boundary = 0;
    int pending_count = -1;
    int pending_delay = 0;

    always @(posedge clk_ref) begin
        count_valid <= 1'b0;
        if (pending_delay > 0) begin
            pending_delay--;
            if (pending_delay == 0) begin
                count_valid <= 1'b1;
                count       <= 10'(pending_count);
            end
        end
        if (!pfd_en) lock_windows = 0;
        if (boundary) begin
            // With late_slip the count runs 2 over from the sixth window on
            if (pfd_en) begin
                lock_windows++;
                pending_count = cycles_since_boundary + (late_slip && lock_windows > 5 ? 2 : lock_offset);
            end else
                pending_count = ideal_count(int'(band), force_en ? tap_volts(force_sel) : 0.85,
                                            cycles_since_boundary, active_word);
            pending_delay = answer ? RESULT_DELAY : 0;
            cycles_since_boundary = 1;
        end else begin
            cycles_since_boundary++;
        end
    end

    // Take the word as the top does
    always @(posedge clk_ref) if (word_take) active_word <= word;

    // Watch the analog controls
    int restart_pulses = 0;
    int restart_bad = 0;
    int cycle = 0;

    always @(posedge clk_ref) begin
        cycle++;
        if (div_restart) begin
            restart_pulses++;
            if (!pfd_en || force_en) restart_bad++;
        end
        if (force_en && force_sel != 5'b00001 && force_sel != 5'b00010 && force_sel != 5'b00100
            && force_sel != 5'b01000 && force_sel != 5'b10000)
            restart_bad++;
    end

    // Print the steps and count trims and calibrations
    bit         verbose = 1'b0;
    logic [3:0] last_state = 4'hF;
    int         trims = 0;
    int         calibrations = 0;

    always @(posedge clk_ref) begin
        if (dut.state !== last_state && verbose)
            $display("      cycle %6d: %-12s band %2d icp %2d", cycle, dut.state.name(), band, icp);
        if (dut.state !== last_state && dut.state.name() == "TRIM_LOW") trims++;
        if (dut.calibrate) calibrations++;
        last_state = dut.state;
    end

    // Record one check
    task automatic check(input bit ok, input string name);
        if (ok) begin
            passed++;
            $display("  pass  %s", name);
        end else begin
            failed++;
            $display("  FAIL  %s", name);
        end
    endtask

    // Drive the register inputs
    task automatic write_word(input logic [19:0] value);
        @(negedge clk_ref);
        word       = value;
        word_write = 1'b1;
        @(negedge clk_ref);
        word_write = 1'b0;
    endtask

    task automatic pulse_recal();
        @(negedge clk_ref);
        recal = 1'b1;
        @(negedge clk_ref);
        recal = 1'b0;
    endtask

    // Wait for a state
    task automatic wait_state(input string name, input int limit);
        int cycles;
        cycles = 0;
        while (dut.state.name() != name && cycles < limit) begin
            @(posedge clk_ref);
            cycles++;
        end
    endtask

    // Wait for lock or for the sequencer to stop
    task automatic wait_settled(input int limit, output int cycles);
        cycles = 0;
        @(negedge clk_ref);
        while (!((lock && !busy) || (!busy && dut.state.name() == "STOP")) && cycles < limit) begin
            @(negedge clk_ref);
            cycles++;
        end
    endtask

    // Expected band and code from the model
    function automatic int nearest_band(input logic [19:0] value);
        int best;
        int best_distance;
        best = 0;
        best_distance = 1 << 30;
        for (int b = 0; b < 16; b++) begin
            int distance;
            distance = ideal_count(b, 0.85, 64, value) - 64;
            if (distance < 0) distance = -distance;
            if (distance < best_distance) begin
                best = b;
                best_distance = distance;
            end
        end
        return best;
    endfunction

    function automatic int expected_code(input int band_index, input logic [19:0] value);
        int c1;
        int c2;
        int code;
        c1 = ideal_count(band_index, 0.75, 256, value);
        c2 = ideal_count(band_index, 0.95, 256, value);
        if (c2 <= c1) return 14;
        code = (2 * dut.K_TRIM + (c2 - c1)) / (2 * (c2 - c1));
        if (code < 1) code = 1;
        if (code > 63) code = 63;
        return code;
    endfunction

    // Reach of the calibration in words
    function automatic real reach_word(input int band_index, input logic [19:0] value, input bit upper);
        int c1;
        int c2;
        real slope;
        c1 = ideal_count(band_index, 0.75, 256, value);
        c2 = ideal_count(band_index, 0.95, 256, value);
        slope = c2 - c1;
        if (upper) return word_value(value) * (c2 + dut.REACH_ABOVE / 4.0 * slope) / 256.0;
        return word_value(value) * (c1 - dut.REACH_BELOW / 4.0 * slope) / 256.0;
    endfunction

    function automatic logic [19:0] to_word(input real value);
        return 20'($rtoi(value * 65536.0));
    endfunction

    // Reach limit in words of 6 fraction bits, from a factor in quarter counts
    function automatic int limit_of(input int factor, input logic [19:0] active);
        int product;
        if (factor > 4095) factor = 4095;
        product = factor * int'(active[19:8]) / 4096;
        return product > 1023 ? 1023 : product;
    endfunction

    // Code for a word taken directly, round(K_TRIM x word / (calibrated word x (c2 - c1)))
    // Both words are seen in steps of 1/64, as the sequencer sees them.
    function automatic int scaled_code(input int c1, input int c2, input logic [19:0] calibrated,
                                       input logic [19:0] value, input bit clamp);
        longint numerator;
        longint denominator;
        int     code;
        numerator = 2 * dut.K_TRIM * longint'(value[19:10]) + longint'(calibrated[19:10]) * (longint'(c2) - longint'(c1));
        denominator = 2 * longint'(calibrated[19:10]) * (longint'(c2) - longint'(c1));
        code = int'(numerator / denominator);
        if (!clamp) return code;
        if (code < 1) code = 1;
        if (code > 63) code = 63;
        return code;
    endfunction

    // Wait for the code of a direct change
    task automatic wait_code(output int cycles);
        cycles = 0;
        @(posedge clk_ref);
        while (dut.step.name() != "DONE" && cycles < 200) begin
            @(posedge clk_ref);
            cycles++;
        end
        @(negedge clk_ref);
    endtask

    // Wait for LOCK, counting word takes and calibrations
    task automatic wait_lock_counting(input int limit, output int cycles, output int takes);
        cycles = 0;
        takes = 0;
        while (!(lock && !busy) && cycles < limit) begin
            @(posedge clk_ref);
            cycles++;
            if (word_take) takes++;
        end
    endtask

    // Reset and calibrate at a word
    task automatic calibrate_at(input logic [19:0] value, output int cycles);
        #1;
        rst_n = 1'b0;
        word  = value;
        active_word = 20'hC_0000;
        #20;
        rst_n = 1'b1;
        wait_settled(20000, cycles);
        calibrations = 0;
    endtask

    initial begin
        int          cycles;
        int          guard;
        int          expected;
        int          takes;
        int          pulses;
        real         edge_word;
        logic [19:0] calibrated;

        $display("sequencer testbench");
        for (int b = 0; b < 16; b++) ring_scale[b] = 1.0;

        // Calibrate at 12.0 and at 6.0
        verbose = 1'b1;
        calibrate_at(20'hC_0000, cycles);
        verbose = 1'b0;
        expected = nearest_band(20'hC_0000);
        $display("    word 12.0: LOCK after %0d cycles, band %0d (model %0d), icp %0d (model %0d)", cycles, band,
                 expected, icp, expected_code(expected, 20'hC_0000));
        check(lock && !busy && band == 4'(expected), "word 12.0 locks in the nearest band");
        check(icp == 6'(expected_code(expected, 20'hC_0000)), "word 12.0 code is round(K_TRIM / (c2 - c1))");
        check(cycles < 2000, "word 12.0 locks within 2000 reference cycles");
        check(restart_pulses == 1 && restart_bad == 0,
              "one div_restart pulse with the pump on and the force off, one tap at a time");

        calibrate_at(20'h6_0000, cycles);
        expected = nearest_band(20'h6_0000);
        $display("    word 6.0: LOCK after %0d cycles, band %0d (model %0d), icp %0d (model %0d)", cycles, band,
                 expected, icp, expected_code(expected, 20'h6_0000));
        check(lock && band == 4'(expected) && icp == 6'(expected_code(expected, 20'h6_0000)),
              "word 6.0 locks in the nearest band with the trimmed code");

        calibrate_at(20'h9_8CCD, cycles);
        expected = nearest_band(20'h9_8CCD);
        check(lock && band == 4'(expected) && icp == 6'(expected_code(expected, 20'h9_8CCD)),
              $sformatf("word 9.55 locks in band %0d (model %0d) with code %0d", band, expected, icp));

        // Take a word written in Start at once
        // Software may release reset and write WORD within Start, and must
        // then see one calibration at the new word, not a pending one.
        #1;
        rst_n = 1'b0;
        word  = 20'hC_0000;
        active_word = 20'hC_0000;
        #20;
        rst_n = 1'b1;
        wait_state("START", 10);
        repeat (20) @(posedge clk_ref);
        takes = 0;
        pulses = 0;
        guard = 0;
        write_word(20'h6_0000);
        while (!(lock && !busy) && guard < 20000) begin
            guard++;
            @(posedge clk_ref);
            if (word_take) takes++;
            if (dut.calibrate || dut.pending) pulses++;
        end
        expected = nearest_band(20'h6_0000);
        check(takes == 1 && pulses == 0 && active_word == 20'h6_0000,
              "a word written in Start is taken at once, with no pending word and no second calibration");
        check(lock && band == 4'(expected) && icp == 6'(expected_code(expected, 20'h6_0000)) && guard < 2000,
              $sformatf("and locks in its nearest band %0d with its own code %0d after %0d cycles", band, icp,
                        guard));

        // Hold a word written in the search
        calibrate_at(20'hC_0000, cycles);
        pulse_recal();
        wait_state("SEARCH", 200);
        repeat (20) @(posedge clk_ref);
        takes = 0;
        write_word(20'h7_0000);
        repeat (2) @(posedge clk_ref);
        check(dut.pending && active_word == 20'hC_0000, "a word written in the search waits");
        guard = 0;
        while (!(lock && !busy) && guard < 20000) begin
            guard++;
            @(posedge clk_ref);
            if (word_take) takes++;
        end
        check(takes == 1 && active_word == 20'h7_0000 && band == 4'(nearest_band(20'h7_0000))
              && icp == 6'(expected_code(nearest_band(20'h7_0000), 20'h7_0000)),
              "and recalibrates at the new word when the search's calibration ends");

        // Move inside and outside the reach
        calibrate_at(20'hA_0000, cycles);
        calibrated = 20'hA_0000;
        expected = nearest_band(calibrated);
        edge_word = reach_word(expected, calibrated, 1'b1);
        $display("    word 10.0 in band %0d: reach %.4f to %.4f", expected,
                 reach_word(expected, calibrated, 1'b0), edge_word);
        check(dut.limit_low == 10'(limit_of(4 * ideal_count(expected, 0.75, 256, calibrated)
                                             - dut.REACH_BELOW * (ideal_count(expected, 0.95, 256, calibrated)
                                                    - ideal_count(expected, 0.75, 256, calibrated)), calibrated))
              && dut.limit_high == 10'(limit_of(4 * ideal_count(expected, 0.95, 256, calibrated)
                                                + dut.REACH_ABOVE * (ideal_count(expected, 0.95, 256, calibrated)
                                                       - ideal_count(expected, 0.75, 256, calibrated)), calibrated)),
              $sformatf("the reach runs from c1 - %0d (c2 - c1) / 4 to c2 + %0d (c2 - c1) / 4 (%0d to %0d sixty-fourths)",
                        dut.REACH_BELOW, dut.REACH_ABOVE,
                        dut.limit_low, dut.limit_high));
        calibrations = 0;
        takes = 0;
        write_word(to_word(edge_word * 0.99));
        repeat (4) begin
            @(posedge clk_ref);
            if (word_take) takes++;
        end
        check(takes == 1 && !lock && busy && calibrations == 0 && active_word == to_word(edge_word * 0.99),
              "a word 1 % under the upper reach goes straight to the MASH and clears LOCK");
        write_word(to_word(reach_word(expected, calibrated, 1'b0) * 1.01));
        repeat (4) begin
            @(posedge clk_ref);
            if (word_take) takes++;
        end
        check(takes == 2 && !dut.pending && calibrations == 0,
              "a second word 1 % over the lower reach, during the relock, is judged against the calibration and taken");
        wait_lock_counting(2000, cycles, pulses);
        check(lock && !busy && calibrations == 0 && pulses == 0,
              $sformatf("LOCK comes back after %0d cycles with no calibration", cycles));
        write_word(to_word(edge_word * 1.01));
        repeat (4) @(posedge clk_ref);
        check(busy && !lock && calibrations == 1, "a word 1 % over the upper reach recalibrates");
        wait_settled(20000, cycles);
        check(lock && band == 4'(nearest_band(to_word(edge_word * 1.01))), "and locks in its nearest band");

        // Hold a word written while busy
        calibrate_at(20'hC_0000, cycles);
        pulse_recal();
        wait_state("TRIM_HIGH", 20000);
        takes = 0;
        write_word(20'h7_0000);
        guard = 0;
        while (dut.state.name() != "CLOSE" && guard < 20000) begin
            guard++;
            @(posedge clk_ref);
            if (word_take) takes++;
        end
        check(takes == 0 && active_word == 20'hC_0000
              && icp == 6'(expected_code(nearest_band(20'hC_0000), 20'hC_0000)),
              "a word written in the trim waits, and the trim at 12.0 ends with its own code");
        guard = 0;
        while (!(lock && !busy) && guard < 20000) begin
            guard++;
            @(posedge clk_ref);
            if (word_take) takes++;
        end
        check(takes == 1 && active_word == 20'h7_0000 && band == 4'(nearest_band(20'h7_0000)),
              "the held word recalibrates when the calibration ends, and locks");

        // Recalibrate on RECAL
        pulse_recal();
        @(posedge clk_ref);
        check(busy && !lock, "RECAL recalibrates");
        wait_settled(20000, cycles);
        check(lock, "and locks again");

        // Run the manual band and code
        @(negedge clk_ref);
        manual_band = 4'd5;
        manual_icp  = 6'd33;
        manual      = 1'b1;
        restart_pulses = 0;
        @(posedge clk_ref);
        @(posedge clk_ref);
        check(busy && band == 4'd5 && icp == 6'd33, "MANUAL restarts with the band and code of the register");
        guard = 0;
        while (!(lock && !busy) && guard < 20000) begin
            guard++;
            @(posedge clk_ref);
            if (force_en && force_sel != 5'b00100) restart_bad++;
        end
        check(restart_bad == 0 && restart_pulses == 1, "MANUAL skips the search and the trim, then closes");
        @(negedge clk_ref);
        manual = 1'b0;
        wait_settled(20000, cycles);
        check(lock && band == 4'(nearest_band(20'h7_0000)), "clearing MANUAL recalibrates");

        // Idle with EN low
        @(negedge clk_ref);
        enable = 1'b0;
        repeat (3) @(posedge clk_ref);
        check(!lock && !busy && !pfd_en && force_en && force_sel == 5'b00100, "EN low: pump off, 0.85 V, idle");
        @(negedge clk_ref);
        enable = 1'b1;
        wait_settled(20000, cycles);
        check(lock, "EN high calibrates and locks");

        // Hold while the reference is lost
        @(negedge clk_ref);
        ref_lost = 1'b1;
        repeat (2) @(posedge clk_ref);
        check(!lock && !pfd_en && busy, "REF_LOST clears LOCK and the pump and holds");
        repeat (20) @(posedge clk_ref);
        @(negedge clk_ref);
        ref_lost = 1'b0;
        repeat (63) @(posedge clk_ref);
        check(dut.state.name() == "HOLD", "the hold lasts 64 clean cycles");
        repeat (2) @(posedge clk_ref);
        check(dut.state.name() == "START", "then recalibrates");
        wait_settled(20000, cycles);
        check(lock, "and locks again");

        // Slip after lock
        lock_offset = 2;
        repeat (200) @(posedge clk_ref);
        check(!lock && busy, "a slip sum of +4 after lock recalibrates");
        lock_offset = 0;
        wait_settled(20000, cycles);
        check(lock, "and locks again");
        repeat (16 * 64) @(posedge clk_ref);
        lock_offset = -1;
        pulses = 0;
        guard = 0;
        while (lock && guard < 1000) begin
            guard++;
            @(posedge clk_ref);
        end
        repeat (4) @(posedge clk_ref);
        check(!lock && busy && dut.failed == 1'b0,
              "a steady -1 per window loses a LOCK held 15 windows at a sum of -3 and recalibrates");
        lock_offset = 0;
        wait_settled(20000, cycles);

        // Give up when LOCK slips before it has held 15 windows, twice
        // A ring just short of the word passes four windows and then slips.
        late_slip = 1'b1;
        pulse_recal();
        cycles = 0;
        takes = 0;
        guard = 0;
        while (dut.state.name() != "STOP" && guard < 20000) begin
            guard++;
            @(posedge clk_ref);
            if (no_lock) pulses++;
            if (dut.calibrate) cycles++;
            if (dut.lock_reached) takes++;
        end
        check(dut.state.name() == "STOP" && pulses == 1 && cycles == 1 && takes == 2 && !lock,
              $sformatf("two LOCKs lost to a slip within 15 windows set NO_LOCK and stop (%0d more calibration, %0d LOCKs)",
                        cycles, takes));
        late_slip = 1'b0;
        pulse_recal();
        wait_settled(20000, cycles);

        // Give up after two calibrations without lock
        lock_offset = 3;
        pulse_recal();
        pulses = 0;
        cycles = 0;
        guard = 0;
        while (dut.state.name() != "STOP" && guard < 20000) begin
            guard++;
            @(posedge clk_ref);
            if (no_lock) pulses++;
            cycles++;
        end
        repeat (2) @(posedge clk_ref);
        check(dut.state.name() == "STOP" && !busy && !lock && !pfd_en,
              $sformatf("two calibrations without LOCK stop after %0d cycles", cycles));
        check(pulses == 1, "NO_LOCK pulses once on the stop");
        lock_offset = 0;
        pulse_recal();
        wait_settled(20000, cycles);
        check(lock, "RECAL after NO_LOCK locks");

        // Fall back to the nominal code when the slope is not positive
        ring_slope = 0.0;
        pulses = 0;
        pulse_recal();
        guard = 0;
        while (!(lock && !busy) && guard < 20000) begin
            guard++;
            @(posedge clk_ref);
            if (trim_fail) pulses++;
        end
        check(pulses == 1 && icp == 6'd14, "a flat ring sets TRIM_FAIL and code 14");
        write_word(20'h7_0800);
        repeat (3) @(posedge clk_ref);
        check(busy, "after TRIM_FAIL every new word recalibrates");
        wait_settled(20000, cycles);
        ring_slope = 0.8;

        // Clamp the code
        ring_slope = 0.02;
        calibrate_at(20'hC_0000, cycles);
        check(icp == 6'd63, $sformatf("a nearly flat ring clamps the code at 63 (%0d)", icp));
        ring_slope = 6.0;
        calibrate_at(20'h6_0000, cycles);
        check(icp == 6'(expected_code(nearest_band(20'h6_0000), 20'h6_0000)) && icp <= 6'd2,
              $sformatf("a steep ring gives a small code (%0d)", icp));
        ring_slope = 0.8;

        // Recount band 0 at 1.15 V
        // The whole ring is slow, so that band 0 at 0.85 V is 15 % or 30 %
        // under 1.2 GHz; at 1.15 V it gains 24 %.
        for (int b = 0; b < 16; b++) ring_scale[b] = 1.2e9 / 1.6e9 * 0.85;
        calibrate_at(20'hC_0000, cycles);
        check(lock && band == 4'd0 && dut.no_band == 1'b0, "band 0 15 % slow recounts at 1.15 V and locks");
        for (int b = 0; b < 16; b++) ring_scale[b] = 1.2e9 / 1.6e9 * 0.70;
        pulses = 0;
        pulse_recal();
        guard = 0;
        while (dut.state.name() != "STOP" && guard < 20000) begin
            guard++;
            @(posedge clk_ref);
            if (no_band) pulses++;
        end
        check(pulses == 1 && !lock && !busy, "band 0 30 % slow sets NO_BAND and stops");

        // Recount band 15 at 0.55 V, where it loses 24 %
        for (int b = 0; b < 16; b++) ring_scale[b] = 0.6e9 * (1.0 + 0.13 * 15) / 1.6e9 * 1.2;
        calibrate_at(20'h6_0000, cycles);
        check(lock && band == 4'd15, "band 15 20 % fast recounts at 0.55 V and locks");
        for (int b = 0; b < 16; b++) ring_scale[b] = 0.6e9 * (1.0 + 0.13 * 15) / 1.6e9 * 1.4;
        pulses = 0;
        pulse_recal();
        guard = 0;
        while (dut.state.name() != "STOP" && guard < 20000) begin
            guard++;
            @(posedge clk_ref);
            if (no_band) pulses++;
        end
        check(pulses == 1 && !lock, "band 15 40 % fast sets NO_BAND and stops");
        for (int b = 0; b < 16; b++) ring_scale[b] = 1.0;

        // Read a missing result as zero counts
        answer = 1'b0;
        pulses = 0;
        pulse_recal();
        guard = 0;
        while (dut.state.name() != "STOP" && guard < 20000) begin
            guard++;
            @(posedge clk_ref);
            if (no_band) pulses++;
        end
        check(pulses == 1 && band == 4'd0 && !busy,
              "with no count returned the search ends at band 0 and sets NO_BAND");
        answer = 1'b1;

        // Check the centre after the trim
        // With a gain of 0.2 the reach spans 3 % either side of the count at
        // 0.85 V, so a band 3.5 % off the word misses one side.
        ring_slope = 0.2;
        for (int b = 0; b < 16; b++) ring_scale[b] = 1.0;
        ring_scale[6] = 1.035;
        calibrated = to_word(1.6e9 / (1.0 + 0.13 * 6) / FREF);
        trims = 0;
        calibrate_at(calibrated, cycles);
        $display("    band 6 3.5 %% fast at word %.4f: band %0d after %0d trims, LOCK after %0d cycles",
                 word_value(calibrated), band, trims, cycles);
        check(nearest_band(calibrated) == 6 && lock && band == 4'd7 && trims == 2
              && icp == 6'(expected_code(7, calibrated)),
              "a reach that misses the low side moves once to the slower band and trims again");
        check(4 * ideal_count(7, 0.95, 256, calibrated) + dut.REACH_ABOVE * (ideal_count(7, 0.95, 256, calibrated)
                                                       - ideal_count(7, 0.75, 256, calibrated)) < 4 * 262,
              "and keeps that band though its own reach misses the high side");
        check(cycles < 2000, $sformatf("and locks within 2000 reference cycles (%0d)", cycles));

        ring_scale[6] = 0.965;
        trims = 0;
        calibrate_at(calibrated, cycles);
        $display("    band 6 3.5 %% slow at word %.4f: band %0d after %0d trims, LOCK after %0d cycles",
                 word_value(calibrated), band, trims, cycles);
        check(nearest_band(calibrated) == 6 && lock && band == 4'd5 && trims == 2
              && icp == 6'(expected_code(5, calibrated)),
              "a reach that misses the high side moves once to the faster band and trims again");
        check(4 * ideal_count(5, 0.75, 256, calibrated) - dut.REACH_BELOW * (ideal_count(5, 0.95, 256, calibrated)
                                                       - ideal_count(5, 0.75, 256, calibrated)) > 4 * 250,
              "and keeps that band though its own reach misses the low side");
        check(cycles < 2000, $sformatf("and locks within 2000 reference cycles (%0d)", cycles));

        ring_scale[6] = 1.0;
        trims = 0;
        calibrate_at(calibrated, cycles);
        check(lock && band == 4'd6 && trims == 1, $sformatf("a centred band trims once (%0d)", trims));

        // Keep band 0 and band 15 whatever their reach
        for (int b = 0; b < 16; b++) ring_scale[b] = 1.2e9 / 1.6e9 * 0.96;
        trims = 0;
        calibrate_at(20'hC_0000, cycles);
        check(lock && band == 4'd0 && trims == 1 && ideal_count(0, 0.95, 256, 20'hC_0000) < 258,
              $sformatf("band 0 4 %% slow keeps band 0 with one trim (%0d)", trims));
        for (int b = 0; b < 16; b++) ring_scale[b] = 0.6e9 * (1.0 + 0.13 * 15) / 1.6e9 * 1.04;
        trims = 0;
        calibrate_at(20'h6_0000, cycles);
        check(lock && band == 4'd15 && trims == 1 && ideal_count(15, 0.75, 256, 20'h6_0000) > 254,
              $sformatf("band 15 4 %% fast keeps band 15 with one trim (%0d)", trims));
        for (int b = 0; b < 16; b++) ring_scale[b] = 1.0;

        // Scale the code with the word
        ring_slope = 0.5;
        calibrated = to_word(8.75);
        calibrate_at(calibrated, cycles);
        expected = int'(band);
        begin
            int c1_count;
            int c2_count;
            int code;
            logic [19:0] target;
            c1_count = ideal_count(expected, 0.75, 256, calibrated);
            c2_count = ideal_count(expected, 0.95, 256, calibrated);
            code = int'(icp);
            check(lock && code == expected_code(expected, calibrated),
                  $sformatf("word 8.75 locks in band %0d with code %0d (c2 - c1 = %0d)", expected, code,
                            c2_count - c1_count));

            write_word(calibrated);
            wait_code(cycles);
            check(icp == 6'(code) && calibrations == 0 && cycles > 30 && cycles < 50,
                  $sformatf("the calibrated word again keeps the code %0d, worked out in %0d cycles", icp, cycles));
            wait_settled(2000, cycles);

            target = to_word(8.75 * 1.1);
            check(word_value(target) < reach_word(expected, calibrated, 1'b1),
                  $sformatf("word %.4f, 10 %% up, lies inside the reach", word_value(target)));
            write_word(target);
            repeat (10) @(posedge clk_ref);
            check(icp == 6'(code), "the old code holds while the new one is worked out");
            wait_code(cycles);
            check(icp == 6'(scaled_code(c1_count, c2_count, calibrated, target, 1'b1))
                  && real'(icp) - 1.1 * dut.K_TRIM / (c2_count - c1_count) <= 0.5
                  && real'(icp) - 1.1 * dut.K_TRIM / (c2_count - c1_count) >= -0.5,
                  $sformatf("a word 10 %% up gives code %0d, 1.1 x %0d / (c2 - c1) = %.2f rounded", icp, dut.K_TRIM,
                            1.1 * dut.K_TRIM / (c2_count - c1_count)));
            wait_settled(2000, cycles);
            target = to_word(8.75 * 0.96);
            check(word_value(target) > reach_word(expected, calibrated, 1'b0),
                  $sformatf("word %.4f, 4 %% down, lies inside the reach", word_value(target)));
            write_word(target);
            wait_code(cycles);
            check(icp == 6'(scaled_code(c1_count, c2_count, calibrated, target, 1'b1)) && icp < 6'(code)
                  && calibrations == 0,
                  $sformatf("a word 4 %% down, judged against the calibration, gives code %0d", icp));
            wait_settled(2000, cycles);
        end

        // Clamp the scaled code at 63
        // Band 8 on the word with c2 - c1 = 8 trims to code 63 exactly.
        ring_slope = 8.0 / (0.2 * 256.0);
        calibrated = to_word(1.6e9 / (1.0 + 0.13 * 8) / FREF) + 20'd1;
        calibrate_at(calibrated, cycles);
        begin
            int c1_count;
            int c2_count;
            logic [19:0] target;
            c1_count = ideal_count(8, 0.75, 256, calibrated);
            c2_count = ideal_count(8, 0.95, 256, calibrated);
            target = to_word(word_value(calibrated) * 1.02);
            check(lock && band == 4'd8 && icp == 6'd63 && c2_count - c1_count == 8
                  && word_value(target) < reach_word(8, calibrated, 1'b1),
                  $sformatf("band 8 with c2 - c1 = %0d trims to code %0d", c2_count - c1_count, icp));
            write_word(target);
            wait_code(cycles);
            check(icp == 6'd63 && scaled_code(c1_count, c2_count, calibrated, target, 1'b0) > 63,
                  $sformatf("a word 2 %% up clamps the code at 63 (%0d before the clamp)",
                            scaled_code(c1_count, c2_count, calibrated, target, 1'b0)));
            wait_settled(2000, cycles);
        end

        // Clamp the scaled code at 1
        // A ring 2.2 times too fast with a steep gain puts word 12.0 in band 15,
        // 575 counts at 0.85 V, with c1 = 275 and c2 - c1 = 600, above K_TRIM.
        // The reach's low end, c1 less a quarter of the slope, is 125 counts, so
        // word 6.0 (128) lies in the reach and rounds to code 0.
        ring_slope = 600.0 / (0.2 * 575.0);
        for (int b = 0; b < 16; b++) ring_scale[b] = 575.0 / 256.0 * 1.2e9 / (1.6e9 / (1.0 + 0.13 * 15));
        calibrate_at(20'hC_0000, cycles);
        begin
            int c1_count;
            int c2_count;
            c1_count = ideal_count(15, 0.75, 256, 20'hC_0000);
            c2_count = ideal_count(15, 0.95, 256, 20'hC_0000);
            check(lock && band == 4'd15 && icp == 6'd1 && dut.reach_valid && dut.limit_low <= 10'd384,
                  $sformatf("a steep fast ring trims band 15 to code %0d with c2 - c1 = %0d and 6.0 in reach", icp,
                            c2_count - c1_count));
            write_word(20'h6_0000);
            wait_code(cycles);
            check(icp == 6'd1 && calibrations == 0
                  && scaled_code(c1_count, c2_count, 20'hC_0000, 20'h6_0000, 1'b0) == 0,
                  $sformatf("word 6.0 clamps the code at 1 (%0d before the clamp)",
                            scaled_code(c1_count, c2_count, 20'hC_0000, 20'h6_0000, 1'b0)));
            wait_settled(2000, cycles);
        end
        for (int b = 0; b < 16; b++) ring_scale[b] = 1.0;
        ring_slope = 0.8;

        // Qualify LOCK again after a direct change
        calibrate_at(20'hA_0000, cycles);
        repeat (3 * 64) @(posedge clk_ref);
        lock_offset = 1;
        repeat (64) @(posedge clk_ref);
        lock_offset = 0;
        repeat (64) @(posedge clk_ref);
        check(lock && dut.slip == 3'sd1, $sformatf("a window 1 over leaves a slip sum of %0d in lock", dut.slip));
        calibrations = 0;
        write_word(20'h9_C000);
        check(!lock && busy && dut.slip == 3'sd0 && dut.good == '0 && dut.windows == '0,
              "a direct change clears LOCK, the slip sum and the window counts");
        wait_lock_counting(2000, cycles, takes);
        check(lock && calibrations == 0 && cycles >= 4 * 64 && cycles < 6 * 64,
              $sformatf("LOCK after four clean windows from the first whole window, %0d cycles", cycles));

        write_word(20'h9_8000);
        lock_offset = 3;
        guard = 0;
        while (calibrations == 0 && guard < 3000) begin
            @(posedge clk_ref);
            guard++;
        end
        lock_offset = 0;
        check(calibrations == 1 && guard >= 16 * 64 && guard < 18 * 64 && !no_lock,
              $sformatf("a relock without clean windows recalibrates after the time-out, %0d cycles", guard));
        wait_settled(20000, cycles);
        check(lock, "and locks again");

        // Hold a word outside the reach written during a relock
        write_word(20'hA_4000);
        repeat (4) @(posedge clk_ref);
        calibrations = 0;
        write_word(20'h6_4000);
        repeat (2) @(posedge clk_ref);
        check(dut.pending && calibrations == 0 && !lock,
              "a word outside the reach written during a relock waits");
        wait_settled(20000, cycles);
        check(lock && calibrations == 1 && active_word == 20'h6_4000 && band == 4'(nearest_band(20'h6_4000)),
              "and recalibrates once the relock qualifies");

        $display("sequencer: %0d passed, %0d failed", passed, failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "sequencer testbench failed");
        $finish;
    end

endmodule

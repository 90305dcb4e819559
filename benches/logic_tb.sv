// Logic bench around the loop model

`timescale 1s / 1fs

`define LOGIC dut.logic_core
`define SEQ dut.logic_core.control

module logic_tb;

    localparam real T_RELEASE = 100.0e-9;
    localparam real POLL = 20.0e-9;
    localparam real LOCK_LIMIT = 20.0e-6;
    localparam real ERROR_LIMIT = 2.0e-6;
    localparam real LOCK_WINDOW = 0.016;
    localparam real OFF_LIMIT = 2.56e-6;
    localparam real SLIP_LIMIT = 5.12e-6;
    localparam real ON_FREQUENCY = 0.002;
    localparam real SETTLED = 0.001;
    localparam int  HISTORY = 2048;

    localparam logic [3:0] WORD_REG = 4'h0;
    localparam logic [3:0] CTRL_REG = 4'h4;
    localparam logic [3:0] MANUAL_REG = 4'h8;
    localparam logic [3:0] STATUS_REG = 4'hC;

    localparam int REF_LOST_BIT = 0;
    localparam int NO_BAND_BIT = 1;
    localparam int TRIM_FAIL_BIT = 2;
    localparam int BAD_WORD_BIT = 3;
    localparam int NO_LOCK_BIT = 4;

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [3:0]  paddr = 4'h0;
    logic [31:0] pwdata = 32'h0;
    logic [31:0] prdata;
    logic        pready;
    logic        lock;
    logic        error_pin;
    logic        fb;
    logic        clk_div;

    delmash_model dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
        .pwdata(pwdata), .prdata(prdata), .pready(pready), .lock(lock), .error(error_pin), .fb(fb),
        .clk_div(clk_div), .preset(1'b0), .preset_band(4'd8), .preset_icp(6'd14), .preset_modulus(4'd12),
        .preset_pfd_en(1'b0), .preset_force_en(1'b0), .preset_force_sel(5'b00000), .preset_div_restart(1'b0)
    );

    string case_name;
    int    passed = 0;
    int    failed = 0;
    real   fref;
    real   t_release;

    // Checks and figures

    task automatic check(input bit ok, input string name);
        if (ok) begin
            passed++;
            $display("  pass  %s", name);
        end else begin
            failed++;
            $display("  FAIL  %s", name);
        end
    endtask

    task automatic figure(input string name, input real value);
        $display("  time  %s = %.4g", name, value);
    endtask

    function automatic real word_value(input logic [19:0] word);
        return real'(word) / 65536.0;
    endfunction

    function automatic logic [19:0] to_word(input real value);
        return 20'($rtoi(value * 65536.0 + 0.5));
    endfunction

    function automatic real us(input real t);
        return t * 1.0e6;
    endfunction

    // Reference
    // The clock stops at the level in ref_stop (0 or 1) and runs while it is
    // -1. On its return the next rising edge comes one period later.
    real ref_period;
    bit  ref_on = 1'b0;
    int  ref_stop = -1;
    real t_ref_stop;

    always begin
        wait (ref_on);
        if (ref_stop == int'(clk_ref)) begin
            wait (ref_stop != int'(clk_ref));
            #(clk_ref ? 0.5 * ref_period : ref_period);
        end
        clk_ref = ~clk_ref;
        if (ref_stop == int'(clk_ref)) t_ref_stop = $realtime;
        #(0.5 * ref_period);
    end

    task automatic stop_reference(input int level);
        ref_stop = level;
        if (int'(clk_ref) == level) t_ref_stop = $realtime;
        wait (ref_stop == int'(clk_ref));
        #0;
    endtask

    task automatic resume_reference();
        ref_stop = -1;
    endtask

    // APB master on the reference

    task automatic apb_write(input logic [3:0] address, input logic [31:0] data);
        @(posedge clk_ref);
        psel    <= 1'b1;
        penable <= 1'b0;
        pwrite  <= 1'b1;
        paddr   <= address;
        pwdata  <= data;
        @(posedge clk_ref);
        penable <= 1'b1;
        @(posedge clk_ref);
        psel    <= 1'b0;
        penable <= 1'b0;
        pwrite  <= 1'b0;
    endtask

    task automatic apb_read(input logic [3:0] address, output logic [31:0] data);
        @(posedge clk_ref);
        psel    <= 1'b1;
        penable <= 1'b0;
        pwrite  <= 1'b0;
        paddr   <= address;
        @(posedge clk_ref);
        penable <= 1'b1;
        @(posedge clk_ref);
        data = prdata;
        psel    <= 1'b0;
        penable <= 1'b0;
    endtask

    task automatic write_word(input real value);
        apb_write(WORD_REG, 32'(to_word(value)));
    endtask

    // Pins and sequencer events

    real t_lock_rise = -1.0;
    real t_lock_fall = -1.0;
    real t_error_rise = -1.0;
    int  lock_rises = 0;
    int  lock_falls = 0;
    int  calibrations = 0;
    real t_calibration = -1.0;
    int  div_edges = 0;
    bit  wrong_word_lock = 1'b0;

    // Count changes between known levels only
    logic lock_was = 1'b0;
    logic error_was = 1'b0;

    always @(lock) begin
        if (lock === 1'b1 && lock_was === 1'b0) begin
            t_lock_rise = $realtime;
            lock_rises++;
            if (`LOGIC.word != {`LOGIC.modulator.integer_part, `LOGIC.modulator.fraction}) wrong_word_lock = 1'b1;
        end
        if (lock === 1'b0 && lock_was === 1'b1) begin
            t_lock_fall = $realtime;
            lock_falls++;
        end
        lock_was = lock;
    end

    always @(error_pin) begin
        if (error_pin === 1'b1 && error_was === 1'b0) t_error_rise = $realtime;
        error_was = error_pin;
    end

    always @(posedge clk_div) div_edges++;

    always @(posedge clk_ref) begin
        if (`SEQ.calibrate === 1'b1 && `LOGIC.rst_ref_n === 1'b1) begin
            calibrations++;
            t_calibration = $realtime;
        end
    end

    // Ring frequency from fb
    // Each fb edge ends a divider cycle of a known modulus, so the ring's
    // mean frequency between two fb edges is exact.
    real     fb_t [HISTORY];
    longint  fb_cycles [HISTORY];
    int      fb_count = 0;
    longint  ring_cycles = 0;

    function automatic real ring_average(input int n);
        int last;
        last = fb_count - 1;
        if (n <= 0 || last - n < 0 || n >= HISTORY) return 0.0;
        return real'(fb_cycles[last % HISTORY] - fb_cycles[(last - n) % HISTORY])
               / (fb_t[last % HISTORY] - fb_t[(last - n) % HISTORY]);
    endfunction

    function automatic real word_now();
        return word_value(`LOGIC.word);
    endfunction

    function automatic real frequency_error(input int n, input real word);
        return ring_average(n) / (word * fref) - 1.0;
    endfunction

    // Watch LOCK against the ring
    // LOCK may stand off frequency only for as long as the slip rule takes
    // to see it, so the longest stretch is judged against OFF_LIMIT.
    bit  off = 1'b0;
    real t_off;
    real worst_off = 0.0;

    always @(dut.fb_edge) begin
        real error;
        ring_cycles += dut.fb_modulus;
        fb_t[fb_count % HISTORY] = dut.fb_time;
        fb_cycles[fb_count % HISTORY] = ring_cycles;
        fb_count++;
        if (lock === 1'b1 && fb_count > 65) begin
            error = frequency_error(64, word_now());
            if (error > LOCK_WINDOW || error < -LOCK_WINDOW) begin
                if (!off) t_off = dut.fb_time;
                off = 1'b1;
                if (dut.fb_time - t_off > worst_off) worst_off = dut.fb_time - t_off;
            end else off = 1'b0;
        end else off = 1'b0;
    end

    // Check every count against the reference windows
    // A window runs from one boundary edge of clk_ref to the next, and the
    // counter must return the clk_div edges inside it within one edge of
    // synchronisation. The first window after reset has no known start.
    int  window_edges [$];
    real window_start [$];
    bit  boundary_seen = 1'b0;
    int  boundary_edges;
    real boundary_time;
    int  counts_checked = 0;
    int  counts_wrong = 0;
    int  worst_count_error = 0;
    real fastest_window = 0.0;
    real t_word_change = 0.0;

    // Trim record of the latest calibration
    int  trim_count [2];
    int  trim_word [2];
    bit  trim_clean [2];
    bit  trim_seen [2];
    int  calibrated_icp = -1;
    int  lock_counts_low = 1 << 20;
    int  lock_counts_high = 0;

    always @(`LOGIC.modulator.integer_part or `LOGIC.modulator.fraction) t_word_change = $realtime;

    function automatic int mash_word();
        return int'({`LOGIC.modulator.integer_part, `LOGIC.modulator.fraction});
    endfunction

    always @(posedge clk_ref) begin
        int  expected;
        int  difference;
        int  index;
        real start;
        if (rst_n !== 1'b1) begin
            window_edges.delete();
            window_start.delete();
            boundary_seen = 1'b0;
        end else begin
            if (`LOGIC.count_valid === 1'b1 && window_edges.size() > 0) begin
                expected = window_edges.pop_front();
                start = window_start.pop_front();
                if (expected >= 0) begin
                    if (expected > 1023) expected = 1023;
                    difference = int'(`LOGIC.count) - expected;
                    if (difference < 0) difference = -difference;
                    counts_checked++;
                    if (difference > 1) begin
                        counts_wrong++;
                        if (counts_wrong <= 3)
                            $display("    count %0d where the reference window holds %0d clk_div edges at %.3f us",
                                     `LOGIC.count, expected, us($realtime));
                    end
                    if (difference > worst_count_error) worst_count_error = difference;
                end
                if (`SEQ.want_result === 1'b1 && (state_is("TRIM_LOW") || state_is("TRIM_HIGH"))) begin
                    index = state_is("TRIM_HIGH");
                    trim_count[index] = int'(`LOGIC.count);
                    trim_word[index] = mash_word();
                    trim_clean[index] = t_word_change < start;
                    trim_seen[index] = 1'b1;
                    if (index == 0) trim_seen[1] = 1'b0;
                end
                if (`SEQ.want_result === 1'b1 && state_is("LOCK") && `SEQ.lock === 1'b1) begin
                    if (int'(`LOGIC.count) < lock_counts_low) lock_counts_low = int'(`LOGIC.count);
                    if (int'(`LOGIC.count) > lock_counts_high) lock_counts_high = int'(`LOGIC.count);
                end
            end
            if (`LOGIC.boundary === 1'b1) begin
                if (boundary_seen) begin
                    window_edges.push_back(div_edges - boundary_edges);
                    window_start.push_back(boundary_time);
                    if ((div_edges - boundary_edges) / ($realtime - boundary_time) > fastest_window)
                        fastest_window = (div_edges - boundary_edges) / ($realtime - boundary_time);
                end else begin
                    window_edges.push_back(-1);
                    window_start.push_back($realtime);
                end
                boundary_seen = 1'b1;
                boundary_edges = div_edges;
                boundary_time = $realtime;
            end
            if (state_is("CLOSE") && calibrated_icp < 0) calibrated_icp = int'(`LOGIC.icp);
            if (`SEQ.calibrate === 1'b1) calibrated_icp = -1;
        end
    end

    // Expectations from the trim counts

    function automatic int code_from_counts(input int c1, input int c2);
        int slope;
        int code;
        slope = c2 - c1;
        if (slope <= 0) return 14;
        code = (2 * `SEQ.K_TRIM + slope) / (2 * slope);
        if (code < 1) code = 1;
        if (code > 63) code = 63;
        return code;
    endfunction

    function automatic real reach_edge(input bit upper);
        real slope;
        slope = trim_count[1] - trim_count[0];
        if (upper) return word_value(20'(trim_word[1])) * (trim_count[1] + `SEQ.REACH_ABOVE / 4.0 * slope) / 256.0;
        return word_value(20'(trim_word[1])) * (trim_count[0] - `SEQ.REACH_BELOW / 4.0 * slope) / 256.0;
    endfunction

    // Reach as the sequencer holds it, in words of 6 fraction bits
    // The factors are quarter counts and the word is the MASH word's upper
    // 12 bits, as the sequencer multiplies them. A lower factor under zero
    // leaves no reach, returned as -1.
    function automatic int reach_limit(input bit upper);
        int slope;
        int factor;
        int product;
        slope = trim_count[1] - trim_count[0];
        if (upper) factor = 4 * trim_count[1] + `SEQ.REACH_ABOVE * slope;
        else       factor = 4 * trim_count[0] - `SEQ.REACH_BELOW * slope;
        if (factor < 0) return -1;
        if (factor > 4095) factor = 4095;
        product = factor * (trim_word[1] >> 8) / 4096;
        return product > 1023 ? 1023 : product;
    endfunction

    // Code for a word taken directly, round(K_TRIM x word / (calibrated word x (c2 - c1)))
    // Both words are taken in steps of 1/64, as the sequencer sees them.
    function automatic int scaled_code(input logic [19:0] word);
        longint slope;
        longint calibrated;
        int     code;
        slope = longint'(trim_count[1] - trim_count[0]);
        calibrated = longint'(trim_word[1] >> 10);
        code = int'((2 * `SEQ.K_TRIM * longint'(word[19:10]) + calibrated * slope) / (2 * calibrated * slope));
        if (code < 1) code = 1;
        if (code > 63) code = 63;
        return code;
    endfunction

    // Choose a string (a conditional operator pads the shorter literal)
    function automatic string pick(input bit condition, input string yes, input string no);
        if (condition) return yes;
        return no;
    endfunction

    function automatic bit state_is(input string name);
        return `SEQ.state.name() == name;
    endfunction

    // Frequency of the ring with the knobs, where the model tables it
    function automatic real ring_hz(input int band, input real volts);
        return dut.ring_frequency(band, volts);
    endfunction

    // Waits
    // Each wait ends at an absolute time, so that no case can hang.

    task automatic wait_until(input real t);
        if (t > $realtime) #(t - $realtime);
    endtask

    task automatic wait_lock(input real t_end, output bit seen);
        while (lock !== 1'b1 && $realtime < t_end) #(POLL);
        seen = lock === 1'b1;
    endtask

    task automatic wait_stopped(input real t_end, output bit seen);
        while (!state_is("STOP") && $realtime < t_end) #(POLL);
        seen = state_is("STOP");
    endtask

    // Look just after each reference edge, so the reference must run
    task automatic wait_state(input string state, input real t_end, output bit seen);
        while (!state_is(state) && $realtime < t_end) begin
            @(posedge clk_ref);
            #(1.0e-12);
        end
        seen = state_is(state);
    endtask

    task automatic wait_count(input real t_end);
        while (`SEQ.phase.name() != "COUNT" && $realtime < t_end) begin
            @(posedge clk_ref);
            #(1.0e-12);
        end
    endtask

    task automatic wait_fb(input int n, input real t_end);
        int target;
        target = fb_count + n;
        while (fb_count < target && $realtime < t_end) #(POLL);
    endtask

    // Start from reset
    // The reference starts before reset release. A word other than the
    // reset word is written during Start, as software does.
    task automatic power_up(input real word);
        bit in_start;
        #(5.0e-9);
        ref_on = 1'b1;
        wait_until(T_RELEASE);
        rst_n = 1'b1;
        t_release = $realtime;
        if (to_word(word) != 20'hC_0000) begin
            repeat (6) @(posedge clk_ref);
            in_start = state_is("START");
            write_word(word);
            check(in_start && state_is("START"), $sformatf("WORD %.4f written during Start", word));
        end
    endtask

    // Lock from reset and report the time
    task automatic start_locked(input real word, output bit locked);
        power_up(word);
        wait_lock(t_release + LOCK_LIMIT, locked);
        check(locked, $sformatf("LOCK within 20 us of reset release at word %.4f (%.2f us)", word,
                                locked ? us(t_lock_rise - t_release) : -1.0));
        if (locked) figure("lock_us", us(t_lock_rise - t_release));
    endtask

    // Status checks

    task automatic read_status(output logic [31:0] status);
        apb_read(STATUS_REG, status);
    endtask

    task automatic check_settled_status(input string what);
        logic [31:0] status;
        read_status(status);
        check(status[0] === 1'b1 && status[1] === 1'b0 && status[6:2] === 5'd0,
              $sformatf("%s: STATUS LOCK 1, BUSY 0, ERR clear (0x%05h)", what, status[17:0]));
    endtask

    task automatic check_on_frequency(input string what, input real word);
        real error;
        wait_fb(260, $realtime + 4.0e-6);
        error = frequency_error(256, word);
        check(error < ON_FREQUENCY && error > -ON_FREQUENCY,
              $sformatf("%s: ring on frequency at %.4f over 256 cycles (%+.4f %%)", what, word, 100.0 * error));
    endtask

    task automatic check_trim(input string what, input real word);
        bit ok;
        ok = trim_seen[0] && trim_seen[1] && trim_clean[0] && trim_clean[1]
             && trim_word[0] == int'(to_word(word)) && trim_word[1] == int'(to_word(word));
        check(ok, $sformatf("%s: both trim counts at word %.4f (%0d and %0d, words %.4f and %.4f)", what, word,
                            trim_count[0], trim_count[1], word_value(20'(trim_word[0])),
                            word_value(20'(trim_word[1]))));
        check(calibrated_icp == code_from_counts(trim_count[0], trim_count[1]) && int'(`LOGIC.icp) == calibrated_icp,
              $sformatf("%s: ICP %0d is round(%0d / (c2 - c1)) = %0d", what, calibrated_icp, `SEQ.K_TRIM,
                        code_from_counts(trim_count[0], trim_count[1])));
    endtask

    // Measure the relock after a direct word change
    // LOCK falls at the write and is qualified again, so the watch gives the
    // time from the write until LOCK stands again (-1 if it does not stand
    // at the end or never fell) and until the ring settles.
    task automatic watch_relock(input real word, input real t_write, input real duration, output real settled,
                                output real back);
        real t_end;
        real error;
        t_end = t_write + duration;
        settled = -1.0;
        while ($realtime < t_end) begin
            #(POLL);
            error = frequency_error(64, word);
            if (error > SETTLED || error < -SETTLED) settled = -1.0;
            else if (settled < 0.0) settled = $realtime - t_write;
        end
        back = lock === 1'b1 && t_lock_fall >= t_write && t_lock_rise > t_lock_fall ? t_lock_rise - t_write : -1.0;
    endtask

    // Check a direct change at once and its code
    task automatic check_direct(input real word, input real t_write, input int calibrated);
        repeat (4) @(posedge clk_ref);
        check(calibrations == calibrated && lock !== 1'b1 && `LOGIC.busy === 1'b1,
              $sformatf("word %.4f taken directly: no recalibration, LOCK cleared, BUSY set", word));
        wait_until(t_write + 1.0e-6);
        check(mash_word() == int'(to_word(word)) && int'(`LOGIC.icp) == scaled_code(to_word(word)),
              $sformatf("the MASH runs the word, ICP %0d is round(%0d x %.4f / (%.4f x %0d)) = %0d", `LOGIC.icp,
                        `SEQ.K_TRIM, word_value(to_word(word)), word_value(20'(trim_word[1])), trim_count[1] - trim_count[0],
                        scaled_code(to_word(word))));
    endtask

    // Cases

    task automatic case_cold_start(input real word);
        bit locked;
        start_locked(word, locked);
        check(calibrations == 1, $sformatf("one calibration (%0d)", calibrations));
        if (!locked) return;
        check_trim("calibration", word);
        check(dut.vctrl > 0.6 && dut.vctrl < 1.1, $sformatf("vctrl %.3f V in lock inside 0.6 to 1.1 V", dut.vctrl));
        check_settled_status("in lock");
        check_on_frequency("in lock", word);
    endtask

    task automatic case_word_change(input bit in_reach);
        bit  locked;
        int  calibrated;
        real low;
        real high;
        real target;
        real settled;
        real back;
        real t_write;
        start_locked(12.0, locked);
        if (!locked) return;
        #(2.0e-6);
        low = reach_edge(1'b0);
        high = reach_edge(1'b1);
        $display("    reach of the calibration at 12.0: %.4f to %.4f", low, high);
        target = in_reach ? 12.0 - 0.5 * (12.0 - low) : 0.9 * low;
        if (target < 6.0) target = 6.0;
        check(in_reach ? target > low * 1.005 : target < low * 0.995,
              $sformatf("word %.4f lies %s the reach", target, pick(in_reach, "inside", "outside")));
        calibrated = calibrations;
        t_write = $realtime;
        write_word(target);
        if (in_reach) begin
            check_direct(target, t_write, calibrated);
            watch_relock(target, t_write, 8.0e-6, settled, back);
            check(calibrations == calibrated && back > 0.0,
                  $sformatf("LOCK qualified again after %.2f us with no recalibration", us(back)));
            check(settled >= 0.0 && settled < 4.0e-6,
                  $sformatf("relocks within 4 us (%.2f us to 0.1 %% over 64 cycles)", us(settled)));
            if (settled >= 0.0) figure("relock_us", us(settled));
            if (back > 0.0) figure("lock_back_us", us(back));
        end else begin
            repeat (4) @(posedge clk_ref);
            check(calibrations == calibrated + 1 && lock !== 1'b1 && `LOGIC.busy === 1'b1,
                  "recalibrates at once with LOCK low and BUSY high");
            wait_lock($realtime + LOCK_LIMIT, locked);
            check(locked, $sformatf("LOCK within 20 us of the write (%.2f us)",
                                    locked ? us(t_lock_rise - t_calibration) : -1.0));
            if (!locked) return;
            figure("relock_us", us(t_lock_rise - t_calibration));
            check_trim("recalibration", target);
        end
        check_settled_status("after the change");
        check_on_frequency("after the change", target);
    endtask

    // DR10: a walk of 14 steps of -2.9 %
    task automatic case_ramp();
        bit  locked;
        int  calibrated;
        int  recalibrated;
        int  wrong = 0;
        int  stuck = 0;
        real word;
        real low;
        real high;
        real settled;
        real back;
        real t_write;
        string steps = "";
        start_locked(12.0, locked);
        if (!locked) return;
        #(2.0e-6);
        word = 12.0;
        recalibrated = 0;
        for (int step = 1; step <= 14; step++) begin
            bit in_reach;
            bit marginal;
            word = word_value(to_word(word * 0.971));
            low = reach_edge(1'b0);
            high = reach_edge(1'b1);
            in_reach = word >= low && word <= high;
            marginal = (word > low * 0.995 && word < low * 1.005) || (word > high * 0.995 && word < high * 1.005);
            calibrated = calibrations;
            t_write = $realtime;
            write_word(word);
            repeat (4) @(posedge clk_ref);
            if (calibrations != calibrated) begin
                recalibrated++;
                steps = {steps, $sformatf(" %0d", step)};
                if (in_reach && !marginal) wrong++;
                wait_lock($realtime + LOCK_LIMIT, locked);
                if (!locked) stuck++;
                #(1.0e-6);
            end else begin
                if (!in_reach && !marginal) wrong++;
                watch_relock(word, t_write, 6.0e-6, settled, back);
                if (back < 0.0 || settled < 0.0 || calibrations != calibrated) stuck++;
            end
            $display("    step %2d: word %.4f, reach %.4f to %.4f, %s", step, word, low, high,
                     pick(calibrations != calibrated, "recalibrated", "direct"));
        end
        check(wrong == 0, $sformatf("steps inside the reach go direct and the others recalibrate (%0d wrong)", wrong));
        check(recalibrated > 0, $sformatf("the walk recalibrates where the reach ends (steps%s)", steps));
        check(stuck == 0,
              "every step relocks: LOCK qualified again within 6 us of direct steps, within 20 us of recalibrations");
        check_settled_status("at the end");
        check_on_frequency("at the end", word);
    endtask

    // DR10: a word the capped ring cannot reach
    task automatic case_ramp_capped(input real short);
        bit  locked;
        bit  stopped;
        real word;
        real t_write;
        real longest;
        real t_rise;
        logic [31:0] status;
        start_locked(12.0, locked);
        if (!locked) return;
        #(12.0e-6);
        check(`SEQ.lock_proven === 1'b1 && lock === 1'b1, "LOCK has held 15 windows");
        word = word_value(to_word(12.0 * 0.971));
        check(word > reach_edge(1'b0) && word < reach_edge(1'b1), $sformatf("word %.4f lies inside the reach", word));
        dut.ring_fmax = (1.0 - short) * word * fref;
        $display("    ring capped at %.4f GHz, %.0f %% short of word %.4f", dut.ring_fmax * 1.0e-9, 100.0 * short,
                 word);
        write_word(word);
        t_write = $realtime;
        longest = 0.0;
        t_rise = lock === 1'b1 ? t_write : -1.0;
        while ($realtime < t_write + 150.0e-6 && !(state_is("STOP"))) begin
            #(POLL);
            if (lock === 1'b1 && t_rise < 0.0) t_rise = $realtime;
            if (lock !== 1'b1) t_rise = -1.0;
            if (t_rise >= 0.0 && $realtime - t_rise > longest) longest = $realtime - t_rise;
        end
        stopped = state_is("STOP");
        read_status(status);
        $display("    after the write: %0d calibrations, LOCK rose %0d times, longest LOCK %.2f us, STATUS 0x%05h",
                 calibrations - 1, lock_rises - 1, us(longest), status[17:0]);
        check(longest < SLIP_LIMIT, $sformatf("LOCK never stands more than 8 windows (longest %.2f us)", us(longest)));
        check(stopped && (status[2 + NO_LOCK_BIT] === 1'b1 || status[2 + NO_BAND_BIT] === 1'b1)
              && status[0] === 1'b0 && status[1] === 1'b0 && error_pin === 1'b1,
              $sformatf("gives up with %s after %0d calibrations, stopped with the error pin high",
                        pick(status[2 + NO_LOCK_BIT], "NO_LOCK", pick(status[2 + NO_BAND_BIT], "NO_BAND", "no error")),
                        calibrations - 1));
        if (stopped) figure("stop_us", us($realtime - t_write));

        // Walk on to the first word the capped ring reaches
        while (word * fref > 0.985 * dut.ring_fmax) word = word_value(to_word(word * 0.971));
        apb_write(STATUS_REG, 32'h7C);
        write_word(word);
        t_write = $realtime;
        wait_lock(t_write + LOCK_LIMIT, locked);
        check(locked, $sformatf("the next word under the cap, %.4f, recalibrates and locks (%.2f us)", word,
                                locked ? us(t_lock_rise - t_write) : -1.0));
        if (!locked) return;
        check_settled_status("under the cap");
        check_on_frequency("under the cap", word);
    endtask

    task automatic case_single_step();
        bit  locked;
        int  calibrated;
        real word;
        real settled;
        real back;
        real t_write;
        start_locked(12.0, locked);
        if (!locked) return;
        #(2.0e-6);
        word = word_value(to_word(12.0 * 0.97));
        check(word > reach_edge(1'b0), $sformatf("word %.4f, 3 %% down, lies inside the reach", word));
        calibrated = calibrations;
        t_write = $realtime;
        write_word(word);
        check_direct(word, t_write, calibrated);
        watch_relock(word, t_write, 6.0e-6, settled, back);
        check(calibrations == calibrated && back > 0.0,
              $sformatf("a 3 %% step goes direct and LOCK is qualified again after %.2f us", us(back)));
        check(settled >= 0.0 && settled < 4.0e-6, $sformatf("relocks within 4 us (%.2f us)", us(settled)));
        if (settled >= 0.0) figure("relock_us", us(settled));
        if (back > 0.0) figure("lock_back_us", us(back));
        check_on_frequency("after the step", word);
    endtask

    // A word at an end of the reach and a 2 % change back inside
    // The end is the last word of the reach as the sequencer holds it, in
    // the register's range of 6.0 to 12.0.
    task automatic case_reach_end(input real word, input bit upper);
        bit  locked;
        int  calibrated;
        int  limit;
        real target;
        real settled;
        real back;
        real t_write;
        logic [19:0] edge_word;
        start_locked(word, locked);
        if (!locked) return;
        #(2.0e-6);
        check(reach_limit(1'b0) >= 0 && `SEQ.limit_low == 10'(reach_limit(1'b0))
              && `SEQ.limit_high == 10'(reach_limit(1'b1)),
              $sformatf("reach from the trim counts %0d and %0d: %.4f to %.4f, as the sequencer holds it", trim_count[0],
                        trim_count[1], reach_limit(1'b0) / 64.0, (reach_limit(1'b1) + 1) / 64.0));
        if (reach_limit(1'b0) < 0) return;
        limit = reach_limit(upper);
        edge_word = upper ? {10'(limit), 10'h3FF} : {10'(limit), 10'h000};
        if (edge_word > 20'hC_0000) edge_word = 20'hC_0000;
        if (edge_word < 20'h6_0000) edge_word = 20'h6_0000;
        target = word_value(edge_word);
        $display("    %s end of the reach: word %.4f, %+.1f %% from %.4f", pick(upper, "upper", "lower"), target,
                 100.0 * (target / word - 1.0), word);

        // Change to the end
        calibrated = calibrations;
        t_write = $realtime;
        write_word(target);
        check_direct(target, t_write, calibrated);
        watch_relock(target, t_write, 12.0e-6, settled, back);
        check(calibrations == calibrated && back > 0.0,
              $sformatf("LOCK qualified again after %.2f us with no recalibration", us(back)));
        if (settled >= 0.0) figure("relock_us", us(settled));
        if (back > 0.0) figure("lock_back_us", us(back));
        check_settled_status("at the reach end");
        check_on_frequency("at the reach end", target);

        // Change 2 % back inside
        target = word_value(to_word(target * (upper ? 0.98 : 1.02)));
        t_write = $realtime;
        write_word(target);
        check_direct(target, t_write, calibrated);
        watch_relock(target, t_write, 6.0e-6, settled, back);
        check(calibrations == calibrated && back > 0.0,
              $sformatf("2 %% back inside: LOCK qualified again after %.2f us with no recalibration", us(back)));
        check(settled >= 0.0 && settled < 4.0e-6,
              $sformatf("relocks within 4 us (%.2f us to 0.1 %% over 64 cycles)", us(settled)));
        if (settled >= 0.0) figure("relock_us", us(settled));
        if (back > 0.0) figure("lock_back_us", us(back));
        check_settled_status("2 % back inside");
        check_on_frequency("2 % back inside", target);
    endtask

    // R2: a word written during the search or between the trim counts
    task automatic case_word_in_calibration(input bit in_trim);
        string where;
        bit  seen;
        bit  locked;
        real word;
        real t_write;
        word = 8.0;
        power_up(12.0);
        if (in_trim) wait_state("TRIM_HIGH", t_release + LOCK_LIMIT, seen);
        else begin
            wait_state("SEARCH", t_release + LOCK_LIMIT, seen);
            wait_count(t_release + LOCK_LIMIT);
        end
        repeat (4) @(posedge clk_ref);
        write_word(word);
        t_write = $realtime;
        repeat (2) @(posedge clk_ref);
        where = pick(in_trim, "the high trim", "a search count");
        check(seen && state_is(pick(in_trim, "TRIM_HIGH", "SEARCH")), $sformatf("WORD written in %s at %.2f us", where,
                                                                             us(t_write)));
        check(`SEQ.pending === 1'b1, "the word is held pending");
        wait_lock($realtime + 2.0 * LOCK_LIMIT, locked);
        check(locked && !wrong_word_lock, $sformatf("LOCK only at the new word (%.2f us after the write)",
                                                    locked ? us(t_lock_rise - t_write) : -1.0));
        if (!locked) return;
        figure("lock_us", us(t_lock_rise - t_write));
        check(calibrations == 2, $sformatf("the running calibration ends, then one at the new word (%0d)",
                                           calibrations));
        check_trim("the last calibration", word);
        check_settled_status("in lock");
        check_on_frequency("in lock", word);
    endtask

    task automatic case_bad_word();
        bit locked;
        int calibrated;
        logic [31:0] status;
        logic [31:0] value;
        logic [31:0] refused [4] = '{32'h000C_0001, 32'h0005_FFFF, 32'h000D_0000, 32'h0017_0000};
        start_locked(12.0, locked);
        if (!locked) return;
        #(1.0e-6);
        calibrated = calibrations;
        foreach (refused[i]) begin
            apb_write(WORD_REG, refused[i]);
            read_status(status);
            apb_read(WORD_REG, value);
            check(status[2 + BAD_WORD_BIT] === 1'b1 && value === 32'h000C_0000 && error_pin === 1'b1,
                  $sformatf("WORD 0x%05h refused: BAD_WORD set, WORD still 12.0, error pin high", refused[i]));
            apb_write(STATUS_REG, 32'(1) << (2 + BAD_WORD_BIT));
            read_status(status);
            check(status[2 + BAD_WORD_BIT] === 1'b0 && error_pin === 1'b0, "writing 1 clears BAD_WORD");
        end
        check(calibrations == calibrated && lock === 1'b1 && lock_falls == 0, "the loop stays locked, no recalibration");
        check_on_frequency("after the refused words", 12.0);
    endtask

    // Stop the reference and check the pins
    task automatic stop_and_check(input int level, input string where, input real duration);
        real t_stop;
        int  edges;
        bit  was_locked;
        bit  ok_error;
        bit  ok_lock;
        was_locked = lock === 1'b1;
        stop_reference(level);
        t_stop = t_ref_stop;
        edges = div_edges;
        wait_until(t_stop + ERROR_LIMIT);
        ok_error = error_pin === 1'b1 && t_error_rise >= t_stop;
        ok_lock = lock === 1'b0 && `LOGIC.pfd_en === 1'b0;
        check(ok_error && ok_lock, $sformatf("%s, stopped %s: error 1 after %.3f us, lock and pfd_en 0 within 2 us",
                                             where, pick(level, "high", "low"), ok_error ? us(t_error_rise - t_stop) : -1.0));
        if (ok_error) figure("error_us", us(t_error_rise - t_stop));
        if (was_locked && ok_lock) figure("lock_fall_us", us(t_lock_fall - t_stop));
        wait_until(t_stop + duration);
        check(div_edges - edges > 20 && error_pin === 1'b1 && lock === 1'b0,
              $sformatf("%s: clk_div runs through the stop (%0d edges in %.1f us), error held", where,
                        div_edges - edges, us(duration)));
    endtask

    task automatic return_and_relock(input string where);
        bit  locked;
        real t_back;
        logic [31:0] status;
        resume_reference();
        t_back = $realtime;
        wait_lock(t_back + LOCK_LIMIT + 1.0e-6, locked);
        check(locked && t_calibration > t_back,
              $sformatf("%s: recalibrates and locks after the reference returns (%.2f us)", where,
                        locked ? us(t_lock_rise - t_back) : -1.0));
        if (locked) figure("relock_us", us(t_lock_rise - t_back));
        if (!locked) return;
        read_status(status);
        check(status[2 + REF_LOST_BIT] === 1'b1 && error_pin === 1'b1, "ERR.REF_LOST is kept after the return");
        apb_write(STATUS_REG, 32'h7C);
        read_status(status);
        check(status[6:2] === 5'd0 && error_pin === 1'b0 && lock === 1'b1, "and clears on a write of 1");
    endtask

    task automatic case_ref_stop_locked(input int level);
        bit locked;
        start_locked(12.0, locked);
        if (!locked) return;
        #(2.0e-6);
        stop_and_check(level, "in lock", 4.0e-6);
        return_and_relock("in lock");
        check_on_frequency("relocked", 12.0);
    endtask

    task automatic case_ref_stop_count(input int level, input bit in_trim);
        bit seen;
        power_up(12.0);
        wait_state(pick(in_trim, "TRIM_LOW", "SEARCH"), t_release + LOCK_LIMIT, seen);
        wait_count(t_release + LOCK_LIMIT);
        repeat (20) @(posedge clk_ref);
        check(seen && `SEQ.phase.name() == "COUNT", $sformatf("reference stopped in a %s count",
                                                         pick(in_trim, "trim", "search")));
        stop_and_check(level, pick(in_trim, "in a trim count", "in a search count"), 4.0e-6);
        return_and_relock("after the count");
    endtask

    // R4: stop at each cycle of Close, in the restart cycle and in the one after it
    // Cycle k stops the reference at the k-th rising edge after the one
    // that entered Close, so the last two have div_restart high and low.
    task automatic case_ref_stop_close(input int level);
        bit  seen;
        bit  locked;
        int  bad_error = 0;
        int  bad_edges = 0;
        int  bad_relock = 0;
        real worst_error = 0.0;
        real t_stop;
        int  edges;
        power_up(12.0);
        for (int cycle = 0; cycle <= 17; cycle++) begin
            wait_state("CLOSE", $realtime + LOCK_LIMIT + 2.0e-6, seen);
            if (!seen) begin
                bad_relock++;
                break;
            end
            repeat (cycle) @(posedge clk_ref);
            stop_reference(level);
            t_stop = t_ref_stop;
            edges = div_edges;
            wait_until(t_stop + ERROR_LIMIT);
            if (!(error_pin === 1'b1 && lock === 1'b0 && `LOGIC.pfd_en === 1'b0 && t_error_rise >= t_stop))
                bad_error++;
            else if (t_error_rise - t_stop > worst_error) worst_error = t_error_rise - t_stop;
            wait_until(t_stop + 3.0e-6);
            if (div_edges - edges <= 20) bad_edges++;
            $display("    Close cycle %2d: error after %.3f us, %0d clk_div edges in 3 us", cycle,
                     us(t_error_rise - t_stop), div_edges - edges);
            resume_reference();

            // Clear the kept REF_LOST once the calibration starts again
            wait_state("START", $realtime + 2.0e-6, seen);
            apb_write(STATUS_REG, 32'h7C);
            @(posedge clk_ref);
            if (!seen || error_pin !== 1'b0) bad_relock++;
        end
        check(bad_error == 0, $sformatf("stopped %s at each of the 18 cycles: error 1, lock and pfd_en 0 within 2 us",
                                        pick(level, "high", "low")));
        figure("worst_error_us", us(worst_error));
        check(bad_edges == 0, "clk_div runs through every stop");
        wait_lock($realtime + LOCK_LIMIT + 1.0e-6, locked);
        check(bad_relock == 0 && locked, "every return recalibrates to Close, and the last one locks");
    endtask

    task automatic case_ref_absent();
        bit locked;
        logic [31:0] status;
        rst_n = 1'b0;
        wait_until(T_RELEASE);
        rst_n = 1'b1;
        t_release = $realtime;
        wait_until(t_release + ERROR_LIMIT);
        check(error_pin === 1'b1 && lock === 1'b0 && t_error_rise >= t_release,
              $sformatf("no reference: error 1 after %.3f us, lock 0, within 2 us of reset release",
                        us(t_error_rise - t_release)));
        figure("error_us", us(t_error_rise - t_release));
        check(`LOGIC.pfd_en === 1'b0 && div_edges > 20, "pfd_en 0 and clk_div running");
        wait_until(t_release + 5.0e-6);
        ref_on = 1'b1;
        wait_lock($realtime + LOCK_LIMIT + 1.0e-6, locked);
        check(locked, "the reference starts late: LOCK within 21 us");
        if (!locked) return;
        read_status(status);
        check(status[2 + REF_LOST_BIT] === 1'b1, "ERR.REF_LOST reports the missing reference");
    endtask

    // DR11: the extreme bands
    task automatic case_extreme_band(input int band, input real scale, input real word);
        real factor;
        real reach;
        real t_end;
        bit  recounted;
        bit  locked;
        bit  stopped;
        bit  expect_lock;
        bit  marginal;
        logic [31:0] status;
        factor = scale * word * 100.0e6 / dut.table_frequency(band, 0.85);
        for (int b = 0; b < 16; b++) dut.ring_scale[b] = factor;
        reach = ring_hz(band, dut.params.vtap[band == 0 ? 4 : 0]) / (word * 100.0e6) - 1.0;
        expect_lock = band == 0 ? reach >= 0.0 : reach <= 0.0;
        marginal = reach < 0.02 && reach > -0.02;
        $display("    band %0d at 0.85 V is %+.0f %% of word %.1f; at %.2f V %+.1f %%", band, 100.0 * (scale - 1.0),
                 word, dut.params.vtap[band == 0 ? 4 : 0], 100.0 * reach);
        power_up(word);
        recounted = 1'b0;
        t_end = t_release + 1.5 * LOCK_LIMIT;
        while (lock !== 1'b1 && !state_is("STOP") && $realtime < t_end) begin
            #(POLL);
            if (state_is(pick(band == 0, "RECOUNT_FAST", "RECOUNT_SLOW"))) recounted = 1'b1;
        end
        locked = lock === 1'b1;
        stopped = state_is("STOP");
        read_status(status);
        check(recounted, $sformatf("band %0d is recounted at %.2f V", band, band == 0 ? 1.15 : 0.55));
        if (marginal)
            check(locked || (stopped && status[2 + NO_BAND_BIT] === 1'b1),
                  $sformatf("within 2 %% of the edge: LOCK or NO_BAND (%s)", pick(locked, "LOCK", "NO_BAND")));
        else if (expect_lock)
            check(locked && `LOGIC.band == 4'(band) && status[6:2] === 5'd0,
                  $sformatf("in reach: LOCK in band %0d with ERR clear after %.2f us", band,
                            locked ? us(t_lock_rise - t_release) : -1.0));
        else
            check(stopped && !locked && status[2 + NO_BAND_BIT] === 1'b1 && error_pin === 1'b1,
                  "out of reach: NO_BAND, stopped, LOCK low, error pin high");
        if (locked) begin
            figure("lock_us", us(t_lock_rise - t_release));
            check_on_frequency("in lock", word);
        end
    endtask

    task automatic case_no_band();
        bit  stopped;
        real factor;
        logic [31:0] status;
        factor = 0.5 * 12.0e8 / ring_hz(0, dut.params.vtap[4]);
        for (int b = 0; b < 16; b++) dut.ring_scale[b] = factor;
        power_up(12.0);
        wait_stopped(t_release + LOCK_LIMIT, stopped);
        read_status(status);
        check(stopped && status[2 + NO_BAND_BIT] === 1'b1 && status[1] === 1'b0 && lock === 1'b0 && lock_rises == 0
              && error_pin === 1'b1,
              $sformatf("a ring at half the word: NO_BAND, stopped after %.2f us, LOCK never, error pin high",
                        us($realtime - t_release)));
        figure("stop_us", us($realtime - t_release));
    endtask

    task automatic case_trim_fail(input real slope);
        bit  seen;
        bit  stopped;
        real t_end;
        logic [31:0] status;
        dut.ring_slope_scale = slope;
        power_up(12.0);
        wait_state("CLOSE", t_release + LOCK_LIMIT, seen);
        @(posedge clk_ref);
        read_status(status);
        check(seen && status[2 + TRIM_FAIL_BIT] === 1'b1 && `LOGIC.icp == 6'd14 && error_pin === 1'b1,
              $sformatf("ring slope %.1f: c2 - c1 = %0d, TRIM_FAIL and code 14", slope, trim_count[1] - trim_count[0]));
        t_end = t_release + 100.0e-6;
        while (!state_is("STOP") && $realtime < t_end) #(POLL);
        stopped = state_is("STOP");
        read_status(status);
        if (lock_rises == 0)
            check(stopped && status[2 + NO_LOCK_BIT] === 1'b1,
                  $sformatf("no lock: NO_LOCK after two calibrations (%0d), stopped at %.1f us", calibrations,
                            us($realtime - t_release)));
        else
            check(1'b1, $sformatf("the fixed ring lies on the word and locks (%0d rises)", lock_rises));
    endtask

    task automatic case_manual();
        bit  locked;
        bit  trimmed;
        int  band;
        int  code;
        int  calibrated;
        real t_write;
        logic [31:0] value;
        start_locked(12.0, locked);
        if (!locked) return;
        band = int'(`LOGIC.band);
        code = int'(`LOGIC.icp) + 5;
        apb_write(MANUAL_REG, 32'(band) | (32'(code) << 8));
        calibrated = calibrations;
        apb_write(CTRL_REG, 32'h9);
        t_write = $realtime;
        repeat (2) @(posedge clk_ref);
        check(calibrations == calibrated + 1 && `LOGIC.band == 4'(band) && `LOGIC.icp == 6'(code) && lock === 1'b0,
              $sformatf("MANUAL restarts with band %0d and ICP %0d from the register", band, code));
        trimmed = 1'b0;
        while (lock !== 1'b1 && $realtime < t_write + LOCK_LIMIT) begin
            #(POLL);
            if (`LOGIC.force_sel != 5'b00100) trimmed = 1'b1;
        end
        locked = lock === 1'b1;
        check(locked && !trimmed, $sformatf("no search or trim, LOCK after %.2f us", us(t_lock_rise - t_write)));
        if (!locked) return;
        figure("manual_lock_us", us(t_lock_rise - t_write));
        check_settled_status("manual lock");
        check_on_frequency("manual lock", 12.0);
        apb_read(CTRL_REG, value);
        check(value[3:0] === 4'b1001, "CTRL reads EN and MANUAL");
    endtask

    task automatic case_recal();
        bit  locked;
        int  calibrated;
        real t_write;
        logic [31:0] value;
        start_locked(12.0, locked);
        if (!locked) return;
        #(1.0e-6);
        calibrated = calibrations;
        apb_write(CTRL_REG, 32'h5);
        t_write = $realtime;
        repeat (2) @(posedge clk_ref);
        check(calibrations == calibrated + 1 && lock === 1'b0 && `LOGIC.busy === 1'b1, "RECAL recalibrates");
        apb_read(CTRL_REG, value);
        check(value[3:0] === 4'b0001, "RECAL reads 0");
        wait_lock(t_write + LOCK_LIMIT, locked);
        check(locked, $sformatf("and locks again after %.2f us", locked ? us(t_lock_rise - t_write) : -1.0));
        if (!locked) return;
        figure("relock_us", us(t_lock_rise - t_write));
        check_trim("recalibration", 12.0);
        check_on_frequency("relocked", 12.0);
    endtask

    // DR2, DR4: clk_div at a skew from fb
    // The model delays clk_div after fb by the retimer and the skew, which
    // must not be negative, so a skew of -2 ns is run as +8 ns, the same
    // phase of a 100 MHz clk_div.
    task automatic case_skew(input real word, input real skew);
        bit  locked;
        real run_skew;
        logic [31:0] status;
        run_skew = skew < 0.0 ? skew + 10.0e-9 : skew;
        dut.clk_div_skew = run_skew;
        start_locked(word, locked);
        if (!locked) return;
        #(10.0e-6);
        read_status(status);
        check(lock === 1'b1 && lock_falls == 0 && status[6:2] === 5'd0 && error_pin === 1'b0 && `LOGIC.ref_lost === 1'b0,
              $sformatf("skew %+.1f ns (run as %+.1f ns): LOCK held 10 us, no REF_LOST", 1.0e9 * skew, 1.0e9 * run_skew));
        check(lock_counts_low >= 63 && lock_counts_high <= 65 && lock_counts_high > 0,
              $sformatf("windows in lock count %0d to %0d", lock_counts_low, lock_counts_high));
        check_on_frequency("in lock", word);
    endtask

    // DR4: a search step with clk_div near 250 MHz
    task automatic case_fast_count();
        bit  locked;
        real factor;
        factor = 250.0e6 * 6.0 / dut.table_frequency(8, 0.85);
        for (int b = 0; b <= 8; b++) dut.ring_scale[b] = factor;
        $display("    bands 0 to 8 scaled by %.3f: band 8 at 0.85 V gives clk_div %.0f MHz at word 6", factor,
                 1.0e-6 * ring_hz(8, 0.85) / 6.0);
        start_locked(6.0, locked);
        check(fastest_window > 240.0e6, $sformatf("the search counts clk_div at %.0f MHz", 1.0e-6 * fastest_window));
        if (locked) check_on_frequency("in lock", 6.0);
    endtask

    // DR2: a slow clk_div sees the reference move
    task automatic case_slow_clk_div(input real rate);
        bit locked;
        start_locked(12.0, locked);
        if (!locked) return;
        apb_write(MANUAL_REG, 32'(`LOGIC.band) | (32'(`LOGIC.icp) << 8));
        dut.ring_fmax = rate * 12.0;
        apb_write(CTRL_REG, 32'h9);
        #(15.0e-6);
        check(`LOGIC.ref_lost === 1'b0 && `LOGIC.err[REF_LOST_BIT] === 1'b0 && fastest_window > 0.0,
              $sformatf("clk_div held near %.0f MHz for 15 us: no REF_LOST (%.1f MHz seen)", 1.0e-6 * rate,
                        1.0e-6 * ring_average(64) / 12.0));
    endtask

    // Run one case

    bit known;

    initial begin
        rst_n = 1'b0;
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no case: give +case=NAME");
        wait (dut.params.loaded);
        fref = dut.params.fref;
        ref_period = 1.0 / fref;
        $display("case %s", case_name);
        known = 1'b1;
        if (case_name == "cold_start_6_0") case_cold_start(6.0);
        else if (case_name == "cold_start_9_3") case_cold_start(9.3);
        else if (case_name == "cold_start_12_0") case_cold_start(12.0);
        else if (case_name == "word_in_reach") case_word_change(1'b1);
        else if (case_name == "word_out_of_reach") case_word_change(1'b0);
        else if (case_name == "reach_low_9_3") case_reach_end(9.3, 1'b0);
        else if (case_name == "reach_high_9_3") case_reach_end(9.3, 1'b1);
        else if (case_name == "ramp_dr10") case_ramp();
        else if (case_name == "ramp_capped_1pct") case_ramp_capped(0.01);
        else if (case_name == "ramp_capped_4pct") case_ramp_capped(0.04);
        else if (case_name == "single_step_3pct") case_single_step();
        else if (case_name == "word_in_search") case_word_in_calibration(1'b0);
        else if (case_name == "word_in_trim") case_word_in_calibration(1'b1);
        else if (case_name == "bad_word") case_bad_word();
        else if (case_name == "ref_stop_lock_high") case_ref_stop_locked(1);
        else if (case_name == "ref_stop_lock_low") case_ref_stop_locked(0);
        else if (case_name == "ref_stop_search_high") case_ref_stop_count(1, 1'b0);
        else if (case_name == "ref_stop_search_low") case_ref_stop_count(0, 1'b0);
        else if (case_name == "ref_stop_trim_high") case_ref_stop_count(1, 1'b1);
        else if (case_name == "ref_stop_trim_low") case_ref_stop_count(0, 1'b1);
        else if (case_name == "ref_stop_close_high") case_ref_stop_close(1);
        else if (case_name == "ref_stop_close_low") case_ref_stop_close(0);
        else if (case_name == "ref_absent") case_ref_absent();
        else if (case_name == "band0_slow_15pct") case_extreme_band(0, 0.85, 12.0);
        else if (case_name == "band0_slow_30pct") case_extreme_band(0, 0.70, 12.0);
        else if (case_name == "band15_fast_30pct") case_extreme_band(15, 1.30, 6.0);
        else if (case_name == "no_band") case_no_band();
        else if (case_name == "trim_flat") case_trim_fail(0.0);
        else if (case_name == "trim_negative") case_trim_fail(-0.5);
        else if (case_name == "manual") case_manual();
        else if (case_name == "recal") case_recal();
        else if (case_name == "skew_12_0_0ns") case_skew(12.0, 0.0);
        else if (case_name == "skew_12_0_p2ns") case_skew(12.0, 2.0e-9);
        else if (case_name == "skew_12_0_m2ns") case_skew(12.0, -2.0e-9);
        else if (case_name == "skew_12_0_p4_9ns") case_skew(12.0, 4.9e-9);
        else if (case_name == "skew_6_5_0ns") case_skew(6.5, 0.0);
        else if (case_name == "skew_6_5_p2ns") case_skew(6.5, 2.0e-9);
        else if (case_name == "skew_6_5_m2ns") case_skew(6.5, -2.0e-9);
        else if (case_name == "skew_6_5_p4_9ns") case_skew(6.5, 4.9e-9);
        else if (case_name == "clk_div_250mhz") case_fast_count();
        else if (case_name == "clk_div_50mhz") case_slow_clk_div(50.0e6);
        else if (case_name == "clk_div_25mhz") case_slow_clk_div(25.0e6);
        else known = 1'b0;
        if (!known) $fatal(1, "unknown case %s", case_name);

        // Check what every case must hold
        check(counts_wrong == 0, $sformatf("%0d counts within one edge of the reference windows (worst %0d)",
                                           counts_checked, worst_count_error));
        check(worst_off < OFF_LIMIT, $sformatf("LOCK never stands 1.6 %% off frequency (longest %.2f us)",
                                               us(worst_off)));
        check(dut.assertion_failures == 0, $sformatf("model assertions: %0d", dut.assertion_failures));
        $display("case %s: %0d passed, %0d failed at %.2f us", case_name, passed, failed, us($realtime));
        $finish;
    end

endmodule

// Reference watchdog testbench

`timescale 1ns / 1ps

module refwatch_tb;

    localparam real REF_PERIOD = 10.0;

    typedef enum int {
        DIV_OFF,
        DIV_FIXED,
        DIV_LOCKED
    } div_mode_t;

    logic clk_ref = 1'b0;
    logic clk_div = 1'b0;
    logic rst_n = 1'b1;
    logic rst_ref_n;
    logic ref_lost;

    int passed = 0;
    int failed = 0;

    // Reference control
    bit  ref_run = 1'b0;
    bit  ref_stop_high = 1'b0;
    real ref_last_edge = 0.0;

    // clk_div control
    div_mode_t div_mode = DIV_OFF;
    real       div_period = 10.0;
    real       div_skew = 0.0;
    real       ring_period = 10.0 / 12.0;
    int        div_edges = 0;

    // Modulator of the locked divider
    // A MASH 1-1 of the testbench's own sets each fb period in ring periods.
    int  mash_integer = 12;
    int  mash_fraction = 0;
    int  mash_acc1 = 0;
    int  mash_acc2 = 0;
    int  mash_carry2_delayed = 0;
    int  edges_at_ref_edge = 0;

    function automatic int next_modulus();
        int carry1;
        int carry2;
        int step;
        mash_acc1 += mash_fraction;
        carry1 = mash_acc1 >> 16;
        mash_acc1 &= 32'hFFFF;
        mash_acc2 += mash_acc1;
        carry2 = mash_acc2 >> 16;
        mash_acc2 &= 32'hFFFF;
        step = carry1 + carry2 - mash_carry2_delayed;
        mash_carry2_delayed = carry2;
        return mash_integer + step;
    endfunction

    sync_reset ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));

    refwatch dut (
        .clk_ref(clk_ref), .rst_ref_n(rst_ref_n), .clk_div(clk_div), .rst_n(rst_n), .ref_lost(ref_lost)
    );

    // Run the reference
    // It stops at the level asked for and restarts one period later.
    always begin
        wait (ref_run);
        while (ref_run) begin
            clk_ref = 1'b1;
            ref_last_edge = $realtime;
            edges_at_ref_edge = div_edges;
            #(REF_PERIOD / 2);
            if (!ref_run && ref_stop_high) break;
            clk_ref = 1'b0;
            #(REF_PERIOD / 2);
        end
    end

    // Run clk_div
    // In lock each fb period is the modulus in ring periods, so the edges
    // sit on the reference edges on average, plus the skew.
    always begin
        int modulus;
        wait (div_mode != DIV_OFF);
        if (div_mode == DIV_FIXED) begin
            clk_div = 1'b1;
            div_edges++;
            #(div_period / 2);
            clk_div = 1'b0;
            #(div_period / 2);
        end else begin
            modulus = next_modulus();
            clk_div = 1'b1;
            div_edges++;
            #(ring_period * 2);
            clk_div = 1'b0;
            #(ring_period * (modulus - 2));
        end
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

    // Start from reset with both clocks off
    task automatic restart();
        ref_run  = 1'b0;
        div_mode = DIV_OFF;
        #50;
        rst_n = 1'b0;
        #20;
        rst_n = 1'b1;
    endtask

    // Watch for REF_LOST over a number of reference cycles
    task automatic watch_quiet(input int cycles, output bit seen);
        seen = 1'b0;
        repeat (cycles) begin
            #(REF_PERIOD);
            if (ref_lost !== 1'b0) seen = 1'b1;
        end
    endtask

    // Lock at a word with a skew
    task automatic run_locked(input int integer_part, input int fraction, input real skew, input string name);
        bit seen;
        restart();
        mash_integer        = integer_part;
        mash_fraction       = fraction;
        mash_acc1           = 0;
        mash_acc2           = 0;
        mash_carry2_delayed = 0;
        ring_period         = REF_PERIOD / (integer_part + fraction / 65536.0);
        ref_run             = 1'b1;
        #(2 * REF_PERIOD + skew);
        div_mode = DIV_LOCKED;
        watch_quiet(3000, seen);
        check(!seen, name);
    endtask

    // Run clk_div free at a period
    task automatic run_free(input real period, input real offset, input string name);
        bit seen;
        restart();
        ref_run = 1'b1;
        #(offset);
        div_period = period;
        div_mode   = DIV_FIXED;
        watch_quiet(3000, seen);
        check(!seen, name);
    endtask

    // Stop the reference and time REF_LOST in clk_div cycles
    task automatic run_stop(input real period, input bit stop_high, input string name);
        int  cycles;
        int  guard;
        real resume_time;
        real clear_time;
        real bound;
        int  visible;
        bit  cleared;
        restart();
        ref_run = 1'b1;
        #(1.3);
        div_period = period;
        div_mode   = DIV_FIXED;
        #(400.0 + 0.4);
        ref_stop_high = stop_high;
        ref_run       = 1'b0;

        // Count clk_div edges after the last reference edge
        // Two synchroniser flops and the compare stage add 3 cycles to the
        // 32 that the count must stand still, and a clk_div edge that falls
        // within 1.3 ns of the reference edge may count as well.
        guard = 0;
        while (ref_lost !== 1'b1 && guard < 200) begin
            @(posedge clk_div);
            #0.01;
            guard++;
        end
        cycles = div_edges - edges_at_ref_edge;
        $display("    REF_LOST after %0d clk_div cycles (period %.1f ns, stopped %s)", cycles, period,
                 stop_high ? "high" : "low");
        check(ref_lost === 1'b1 && clk_ref === stop_high && cycles >= 35 && cycles <= 36,
              $sformatf("%s: REF_LOST 32 clk_div cycles plus 3 to 4 of latency after the last edge, got %0d",
                        name, cycles));

        // Resume and watch it clear
        // It must stay up for a few reference edges, so that clk_ref sees
        // it, and clear within eight moves plus the latency.
        #(13.3);
        resume_time = $realtime;
        ref_run     = 1'b1;
        visible     = 0;
        cleared     = 1'b0;
        repeat (400) begin
            @(posedge clk_ref);
            if (ref_lost === 1'b1) visible++;
            else cleared = 1'b1;
            if (cleared) break;
        end
        clear_time = $realtime - resume_time;
        bound = 8 * (period > REF_PERIOD ? period : REF_PERIOD) + 4 * period + 2 * REF_PERIOD;
        $display("    cleared %.1f ns after the reference resumed, seen by %0d reference edges", clear_time,
                 visible);
        check(cleared && visible >= 4 && clear_time <= bound,
              $sformatf("%s: clears within %.0f ns after the reference returns", name, bound));
    endtask

    initial begin
        bit seen;
        int cycles;

        $display("refwatch testbench");

        // Locked at 12.0 and 6.5 with skews
        run_locked(12, 0, 0.0, "no REF_LOST locked at 12.0, skew 0");
        run_locked(12, 0, 2.0, "no REF_LOST locked at 12.0, skew +2 ns");
        run_locked(12, 0, 8.0, "no REF_LOST locked at 12.0, skew -2 ns");
        run_locked(12, 0, 4.9, "no REF_LOST locked at 12.0, skew 4.9 ns");
        run_locked(6, 32768, 0.0, "no REF_LOST locked at 6.5, skew 0");
        run_locked(6, 32768, 2.0, "no REF_LOST locked at 6.5, skew +2 ns");
        run_locked(6, 32768, 8.0, "no REF_LOST locked at 6.5, skew -2 ns");
        run_locked(6, 32768, 4.9, "no REF_LOST locked at 6.5, skew 4.9 ns");

        // Slow clk_div during the search
        run_free(20.0, 0.0, "no REF_LOST with clk_div at 50 MHz, aligned");
        run_free(20.0, 3.3, "no REF_LOST with clk_div at 50 MHz, offset 3.3 ns");
        run_free(40.0, 0.0, "no REF_LOST with clk_div at 25 MHz, aligned");
        run_free(40.0, 7.1, "no REF_LOST with clk_div at 25 MHz, offset 7.1 ns");
        run_free(4.0, 1.1, "no REF_LOST with clk_div at 250 MHz");

        // Stopped reference
        run_stop(10.0, 1'b1, "100 MHz, stopped high");
        run_stop(10.0, 1'b0, "100 MHz, stopped low");
        run_stop(4.0, 1'b1, "250 MHz, stopped high");
        run_stop(40.0, 1'b0, "25 MHz, stopped low");

        // No reference from reset release
        restart();
        div_period = 10.0;
        div_mode   = DIV_FIXED;
        cycles     = 0;
        while (ref_lost !== 1'b1 && cycles < 200) begin
            @(posedge clk_div);
            #0.01;
            cycles++;
        end
        $display("    REF_LOST %0d clk_div cycles after reset release with no reference", cycles);
        check(ref_lost === 1'b1 && cycles >= 32 && cycles <= 36, "REF_LOST with no reference from reset release");
        watch_quiet(1, seen);
        check(clk_ref === 1'b0 && ref_lost === 1'b1, "REF_LOST holds while the reference stays absent");

        $display("refwatch: %0d passed, %0d failed", passed, failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "refwatch testbench failed");
        $finish;
    end

endmodule

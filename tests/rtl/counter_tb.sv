// Window counter testbench

`timescale 1ns / 1ps

module counter_tb;

    localparam real REF_PERIOD = 10.0;

    logic       clk_ref = 1'b0;
    logic       clk_div = 1'b0;
    logic       rst_n = 1'b1;
    logic       boundary = 1'b0;
    logic       valid;
    logic [9:0] count;

    int passed = 0;
    int failed = 0;

    // Clock settings of the running case
    real div_period = 10.0;
    real div_first = 0.0;
    bit  div_enable = 1'b0;

    // Results of the running case
    int results[$];

    counter #(.WIDTH(10)) dut (
        .clk_ref(clk_ref), .rst_ref_n(rst_n), .boundary(boundary), .valid(valid), .count(count),
        .clk_div(clk_div), .rst_div_n(rst_n)
    );

    always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

    // Run clk_div from its first edge
    always begin
        wait (div_enable);
        #(div_first - $realtime);
        while (div_enable) begin
            clk_div = 1'b1;
            #(div_period / 2);
            clk_div = 1'b0;
            #(div_period / 2);
        end
    end

    // Collect results
    always @(posedge clk_ref) if (valid) results.push_back(int'(count));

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

    // Run windows at one clk_div period and offset
    // The first two results cover the time before the first boundary and
    // are dropped. The rest must each lie within one count of the ideal,
    // and their sum must be the ideal sum within one, which shows that the
    // windows are contiguous.
    task automatic run_case(input real period, input real offset, input int window, input int windows,
                            output int low, output int high, output int total, output int got);
        real t0;
        div_enable = 1'b0;
        results.delete();
        #1;
        rst_n = 1'b0;
        repeat (3) @(posedge clk_ref);
        #1;
        rst_n = 1'b1;
        @(posedge clk_ref);
        t0         = $realtime;
        div_period = period;
        div_first  = t0 + REF_PERIOD + offset;
        div_enable = 1'b1;
        repeat (8) @(posedge clk_ref);

        // Issue contiguous windows
        for (int w = 0; w <= windows; w++) begin
            @(negedge clk_ref);
            boundary = 1'b1;
            @(negedge clk_ref);
            boundary = 1'b0;
            repeat (window - 1) @(posedge clk_ref);
        end
        repeat (40) @(posedge clk_ref);

        low   = 1 << 30;
        high  = 0;
        total = 0;
        got   = results.size();
        for (int i = 1; i < results.size(); i++) begin
            if (results[i] < low)  low  = results[i];
            if (results[i] > high) high = results[i];
            total += results[i];
        end
    endtask

    initial begin
        int  low;
        int  high;
        int  total;
        int  got;
        int  worst_low;
        int  worst_high;
        bit  sums_ok;
        bit  counts_ok;

        $display("counter testbench");
        worst_low  = 1 << 30;
        worst_high = 0;
        sums_ok    = 1'b1;
        counts_ok  = 1'b1;

        // Sweep the clk_div offset at 100 MHz
        for (int picoseconds = -300; picoseconds <= 300; picoseconds += 25) begin
            run_case(10.0, picoseconds / 1000.0 + 10.0, 64, 8, low, high, total, got);
            $display("  offset %4d ps: counts %0d to %0d, sum %0d of %0d results", picoseconds, low, high,
                     total, got - 1);
            if (got != 9) counts_ok = 1'b0;
            if (low < worst_low) worst_low = low;
            if (high > worst_high) worst_high = high;
            if (total < 64 * 8 - 1 || total > 64 * 8 + 1) sums_ok = 1'b0;
        end
        check(counts_ok, "one result for each boundary over the offset sweep");
        check(worst_low >= 63 && worst_high <= 65,
              $sformatf("counts %0d to %0d within 63 to 65 at offsets -300 to +300 ps", worst_low, worst_high));
        check(sums_ok, "sum of 8 windows within 512 +/- 1 at every offset (contiguous windows)");

        // Count a fast clk_div
        run_case(4.0, 1.3, 64, 8, low, high, total, got);
        $display("  250 MHz, 64 cycles: counts %0d to %0d, sum %0d", low, high, total);
        check(got == 9 && low >= 159 && high <= 161 && total >= 1279 && total <= 1281,
              "250 MHz counts 160 +/- 1 in 64 cycles, sum 1280 +/- 1");

        run_case(4.0, 2.7, 256, 4, low, high, total, got);
        $display("  250 MHz, 256 cycles: counts %0d to %0d, sum %0d", low, high, total);
        check(got == 5 && low >= 639 && high <= 641 && total >= 2559 && total <= 2561,
              "250 MHz counts 640 +/- 1 in 256 cycles, sum 2560 +/- 1");

        // Count slow and unrelated clocks
        run_case(40.0, 7.0, 64, 8, low, high, total, got);
        $display("  25 MHz, 64 cycles: counts %0d to %0d, sum %0d", low, high, total);
        check(got == 9 && low >= 15 && high <= 17 && total >= 127 && total <= 129,
              "25 MHz counts 16 +/- 1 in 64 cycles, sum 128 +/- 1");

        run_case(10.3, 3.1, 64, 16, low, high, total, got);
        $display("  97.1 MHz, 64 cycles: counts %0d to %0d, sum %0d", low, high, total);
        check(got == 17 && low >= 62 && high <= 63 && total >= 993 && total <= 995,
              "97.1 MHz counts 62 or 63 in 64 cycles, sum 994 +/- 1");

        // Saturate
        run_case(1.0, 0.3, 256, 2, low, high, total, got);
        $display("  1 GHz, 256 cycles: counts %0d to %0d", low, high);
        check(got == 3 && low == 1023 && high == 1023, "a count beyond 1023 saturates at 1023");

        $display("counter: %0d passed, %0d failed", passed, failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "counter testbench failed");
        $finish;
    end

endmodule

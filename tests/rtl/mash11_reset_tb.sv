// MASH 1-1 reset testbench

`timescale 1ns / 1ps

module mash11_reset_tb;

    logic              rst_n = 1'b1;
    logic              clk_running = 1'b0;
    logic              clk_low = 1'b0;
    logic              clk_high = 1'b1;
    logic              clocks_stopped = 1'b0;
    logic              load = 1'bx;
    logic [19:0]       word = 20'hx_xxxx;
    logic              dither = 1'bx;

    logic [3:0]        modulus_running;
    logic signed [2:0] y_running;
    logic [3:0]        modulus_low;
    logic signed [2:0] y_low;
    logic [3:0]        modulus_high;
    logic signed [2:0] y_high;

    int passed = 0;
    int failed = 0;
    int unknown_running = 0;
    int unknown_stopped = 0;
    int samples_running = 0;
    int samples_stopped = 0;

    // One clock runs throughout, two stop at reset assertion
    mash11 dut_running (
        .clk_div(clk_running), .rst_n(rst_n), .load(load), .word(word), .dither(dither),
        .modulus(modulus_running), .y(y_running)
    );
    mash11 dut_low (
        .clk_div(clk_low), .rst_n(rst_n), .load(load), .word(word), .dither(dither),
        .modulus(modulus_low), .y(y_low)
    );
    mash11 dut_high (
        .clk_div(clk_high), .rst_n(rst_n), .load(load), .word(word), .dither(dither),
        .modulus(modulus_high), .y(y_high)
    );

    always #5 clk_running = ~clk_running;

    // Stop one clock low and one high
    // The two run in opposite phase, so freezing both at reset assertion
    // leaves one at each level with no further edge.
    always #5 begin
        if (!clocks_stopped) begin
            clk_low  = ~clk_low;
            clk_high = ~clk_high;
        end
    end

    // Count edges after the stop
    int stopped_edges = 0;
    always @(clk_low or clk_high) if (clocks_stopped) stopped_edges++;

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

    // Sample the outputs
    // Icarus 13 returns 1 from $isunknown of a concatenation even when every
    // bit is known, so each signal is tested on its own.
    task automatic sample_running();
        samples_running++;
        if ($isunknown(modulus_running) || $isunknown(y_running)) begin
            if (unknown_running < 5)
                $display("  unknown output at %0t with the clock running: modulus %b y %b",
                         $time, modulus_running, y_running);
            unknown_running++;
        end
    endtask

    task automatic sample_stopped();
        samples_stopped++;
        if ($isunknown(modulus_low) || $isunknown(y_low) || $isunknown(modulus_high)
            || $isunknown(y_high)) begin
            if (unknown_stopped < 5)
                $display("  unknown output at %0t with the clock stopped: %b %b %b %b",
                         $time, modulus_low, y_low, modulus_high, y_high);
            unknown_stopped++;
        end
    endtask

    initial begin
        $display("mash11 reset testbench");

        // Clock with unknown inputs before reset
        repeat (3) @(negedge clk_running);
        check($isunknown(modulus_running) && $isunknown(modulus_low) && $isunknown(modulus_high),
              "outputs unknown before reset, so the test can see an unknown");

        // Assert reset and stop two clocks
        #2;
        rst_n = 1'b0;
        clocks_stopped = 1'b1;
        #1;
        $display("reset asserted at %0t", $time);
        load = 1'b0;

        // Hold reset with the word bus unknown
        repeat (20) begin
            @(negedge clk_running);
            sample_running();
            sample_stopped();
        end

        // Release reset, bus still unknown
        #2;
        rst_n = 1'b1;
        $display("reset released at %0t", $time);
        repeat (200) begin
            @(negedge clk_running);
            sample_running();
            sample_stopped();
            #2 sample_stopped();
        end
        check(stopped_edges == 0 && clk_low == 1'b0 && clk_high == 1'b1,
              "stopped clocks never toggle after reset assertion");
        check(modulus_low == 4'd12 && modulus_high == 4'd12 && y_low == 3'sd0 && y_high == 3'sd0,
              "stopped clocks hold the reset word 12.0");

        // Load fractional words with dither
        $display("loading fractional words");
        @(negedge clk_running);
        word   = 20'h6_0400;
        dither = 1'b1;
        load   = 1'b1;
        @(negedge clk_running);
        load   = 1'b0;
        word   = 20'hx_xxxx;
        dither = 1'bx;
        repeat (2000) begin
            @(negedge clk_running);
            sample_running();
            sample_stopped();
        end
        word   = 20'hB_FFFF;
        dither = 1'b0;
        load   = 1'b1;
        @(negedge clk_running);
        load   = 1'b0;
        repeat (2000) begin
            @(negedge clk_running);
            sample_running();
            sample_stopped();
        end

        // Report
        check(unknown_running == 0,
              $sformatf("clock running: no unknown output in %0d samples", samples_running));
        check(unknown_stopped == 0,
              $sformatf("clock stopped low and high: no unknown output in %0d samples", samples_stopped));
        $display("reset test: %0d passed, %0d failed", passed, failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "mash11 reset test failed");
        $finish;
    end

endmodule

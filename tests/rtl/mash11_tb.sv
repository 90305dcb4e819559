// MASH 1-1 testbench

`timescale 1ns / 1ps

module mash11_tb;

    localparam int PERIOD = 65536;
    localparam int SETTLE = 8;

    logic              clk_div = 1'b0;
    logic              rst_n = 1'b1;
    logic              load = 1'b0;
    logic [19:0]       word = 20'h0_0000;
    logic              dither = 1'b0;
    logic [3:0]        modulus;
    logic signed [2:0] y;

    int passed = 0;
    int failed = 0;

    // Reference model state
    logic [3:0]  model_integer;
    logic [15:0] model_fraction;
    logic        model_dither;
    logic [16:0] model_lfsr;
    logic [16:0] model_stage1;
    logic [16:0] model_stage2;
    logic        model_carry1_delayed;
    logic        model_carry2_delayed;
    logic [3:0]  model_modulus;
    logic [2:0]  model_y;
    int          model_mismatches = 0;

    mash11 dut (
        .clk_div(clk_div),
        .rst_n(rst_n),
        .load(load),
        .word(word),
        .dither(dither),
        .modulus(modulus),
        .y(y)
    );

    always #5 clk_div = ~clk_div;

    // Step the reference model
    // It uses blocking assignments on its own state only, and reads inputs
    // that change on the falling edge, so it cannot race the design.
    always @(posedge clk_div or negedge rst_n) begin
        logic [2:0] step;
        logic       bypass;
        logic       dither_bit;
        if (!rst_n) begin
            model_integer        = 4'd12;
            model_fraction       = 16'd0;
            model_dither         = 1'b0;
            model_lfsr           = 17'h1_FFFF;
            model_stage1         = 17'd0;
            model_stage2         = 17'd0;
            model_carry1_delayed = 1'b0;
            model_carry2_delayed = 1'b0;
            model_modulus        = 4'd12;
            model_y              = 3'd0;
        end else begin
            bypass     = model_fraction == 16'd0;
            dither_bit = model_dither & model_lfsr[0];
            step       = {2'b00, model_carry1_delayed} + {2'b00, model_stage2[16]}
                         - {2'b00, model_carry2_delayed};
            if (bypass) begin
                model_modulus        = model_integer;
                model_y              = 3'd0;
                model_stage1         = 17'd0;
                model_stage2         = 17'd0;
                model_carry1_delayed = 1'b0;
                model_carry2_delayed = 1'b0;
            end else begin
                model_modulus        = model_integer + {step[2], step};
                model_y              = step;
                model_carry1_delayed = model_stage1[16];
                model_carry2_delayed = model_stage2[16];
                model_stage2         = {1'b0, model_stage2[15:0]} + {1'b0, model_stage1[15:0]};
                model_stage1         = {1'b0, model_stage1[15:0]} + {1'b0, model_fraction}
                                       + {16'd0, dither_bit};
            end
            model_lfsr = {model_lfsr[15:0], model_lfsr[16] ^ model_lfsr[13]};
            if (load) begin
                {model_integer, model_fraction} = word;
                model_dither = dither;
            end
        end
    end

    // Compare with the model after every rising edge
    always @(negedge clk_div) begin
        if (rst_n && (modulus !== model_modulus || y !== $signed(model_y))) begin
            if (model_mismatches < 5)
                $display("  mismatch at %0t: modulus %0d y %0d, model %0d %0d",
                         $time, modulus, y, model_modulus, $signed(model_y));
            model_mismatches++;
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

    // Load a word at one edge
    task automatic load_word(input logic [19:0] value, input logic with_dither);
        @(negedge clk_div);
        word   = value;
        dither = with_dither;
        load   = 1'b1;
        @(negedge clk_div);
        load   = 1'b0;
    endtask

    // Run cycles and check every one
    // The sum covers exactly the given number of cycles, and every cycle is
    // checked for y in -1 to +2 and for modulus = integer + y.
    task automatic run(input int cycles, input logic [3:0] integer_part,
                       output longint sum, output int range_errors, output int nonzero_y);
        sum          = 0;
        range_errors = 0;
        nonzero_y    = 0;
        repeat (cycles) begin
            @(negedge clk_div);
            sum += longint'(modulus);
            if ($isunknown(y) || $isunknown(modulus) || y < -3'sd1 || y > 3'sd2
                || modulus != 4'(integer_part + 4'(y)))
                range_errors++;
            if (y != 3'sd0) nonzero_y++;
        end
    endtask

    // Check the mean over one full period
    task automatic mean_test(input logic [19:0] value, input logic with_dither,
                             input longint tolerance, input string name);
        longint sum;
        longint expected;
        longint error;
        int     range_errors;
        int     nonzero_y;
        load_word(value, with_dither);
        run(SETTLE, value[19:16], sum, range_errors, nonzero_y);
        run(PERIOD, value[19:16], sum, range_errors, nonzero_y);
        expected = longint'(value[19:16]) * PERIOD + longint'(value[15:0]);
        error    = sum - expected;
        $display("  word 0x%05h: sum %0d, expected %0d, error %0d / 65536", value, sum, expected, error);
        check(error <= tolerance && error >= -tolerance, {name, " mean"});
        check(range_errors == 0, {name, " y in -1..+2 every cycle"});
    endtask

    // Check that a zero fraction never moves the modulus
    // The check starts at the first edge after the load edge, where the new
    // integer first reaches the output.
    task automatic bypass_test(input logic [19:0] value, input logic with_dither);
        longint sum;
        int     range_errors;
        int     nonzero_y;
        load_word(value, with_dither);
        run(4096, value[19:16], sum, range_errors, nonzero_y);
        check(nonzero_y == 0 && range_errors == 0 && sum == 4096 * longint'(value[19:16]),
              $sformatf("word 0x%05h dither %0d gives y = 0 for 4096 cycles", value, with_dither));
    endtask

    // Check that the word loads whole at the strobe
    task automatic load_test();
        int  early;
        int  late;
        int  mismatches_before;
        longint sum;
        int  range_errors;
        int  nonzero_y;
        mismatches_before = model_mismatches;

        // Park at an integer word
        load_word(20'h7_0000, 1'b0);
        repeat (4) @(negedge clk_div);

        // Move the bus with the strobe low
        early = 0;
        word = 20'hB_0000;
        repeat (5) begin
            @(negedge clk_div);
            if (modulus != 4'd7 || y != 3'sd0) early++;
        end
        word = 20'h7_8000;
        repeat (5) begin
            @(negedge clk_div);
            if (modulus != 4'd7 || y != 3'sd0) early++;
        end
        check(early == 0, "bus changes without the strobe are ignored");

        // Strobe a new word for one edge, then scramble the bus
        word = 20'hB_8000;
        load = 1'b1;
        @(posedge clk_div);
        #1;
        load = 1'b0;
        word = 20'h6_1234;
        @(negedge clk_div);
        late = (modulus != 4'd7) ? 1 : 0;
        @(negedge clk_div);
        if (modulus != 4'(4'd11 + 4'(y))) late++;
        check(late == 0, "integer and fraction change together one edge after the strobe");

        // Confirm the loaded fraction
        run(SETTLE, 4'd11, sum, range_errors, nonzero_y);
        run(PERIOD, 4'd11, sum, range_errors, nonzero_y);
        check(sum - (11 * longint'(PERIOD) + 32768) <= 1 && sum - (11 * longint'(PERIOD) + 32768) >= -1
              && range_errors == 0, $sformatf("mean after the strobe is 11.5 (sum %0d)", sum));
        check(model_mismatches == mismatches_before, "cycle-exact match with the model across the load");
    endtask

    initial begin
        $display("mash11 testbench");

        // Reset
        #2 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        repeat (2) @(negedge clk_div);
        check(modulus == 4'd12 && y == 3'sd0, "reset word 12.0");

        // Mean over one period, dither off
        // 9.37 is 9 + 24248 / 65536 (0.37 x 65536 = 24248.32 rounded to the
        // nearest step), which is 9.3699951, so the sum target is 9 x 65536 + 24248.
        $display("mean, dither off");
        mean_test(20'h6_0400, 1'b0, 1, "6 + 1/64");
        mean_test(20'h9_5EB8, 1'b0, 1, "9.37");
        mean_test(20'hB_FC00, 1'b0, 1, "12 - 1/64");
        mean_test(20'h6_8000, 1'b0, 1, "6.5");
        mean_test(20'h7_0001, 1'b0, 1, "7 + 1/65536");
        mean_test(20'hB_FFFF, 1'b0, 1, "12 - 1/65536");
        mean_test(20'hA_4CCD, 1'b0, 1, "10.3");

        // Dither adds half an LSB on average, so the sum may move by up to two
        $display("mean and range, dither on");
        mean_test(20'h6_0400, 1'b1, 2, "6 + 1/64 dithered");
        mean_test(20'h9_5EB8, 1'b1, 2, "9.37 dithered");
        mean_test(20'hB_FFFF, 1'b1, 2, "12 - 1/65536 dithered");

        // Integer words
        $display("zero fraction");
        bypass_test(20'h6_0000, 1'b0);
        bypass_test(20'h9_0000, 1'b1);
        bypass_test(20'hC_0000, 1'b1);

        // Whole-word load
        $display("word load");
        load_test();

        check(model_mismatches == 0, $sformatf("cycle-exact match with the model over the run (%0d mismatches)",
                                               model_mismatches));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "mash11 testbench failed");
        $finish;
    end

endmodule

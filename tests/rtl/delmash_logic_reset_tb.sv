// Logic top reset testbench

`timescale 1ns / 1ps

module delmash_logic_reset_tb;

    localparam int CASES = 6;
    localparam int OUTPUTS = 11;

    string case_name[CASES];
    string output_name[OUTPUTS];

    logic        clk_ref_running = 1'b0;
    logic        clk_div_running = 1'b0;
    logic        rst_n = 1'b1;
    logic        psel = 1'b0;
    logic        penable = 1'bx;
    logic        pwrite = 1'bx;
    logic [3:0]  paddr = 4'hx;
    logic [31:0] pwdata = 32'hxxxx_xxxx;

    logic [CASES-1:0] clk_ref;
    logic [CASES-1:0] clk_div;

    logic [31:0] prdata[CASES];
    logic        pready[CASES];
    logic [3:0]  band[CASES];
    logic [5:0]  icp[CASES];
    logic [3:0]  modulus[CASES];
    logic        pfd_en[CASES];
    logic        force_en[CASES];
    logic [4:0]  force_sel[CASES];
    logic        div_restart[CASES];
    logic        lock[CASES];
    logic        error[CASES];

    int passed = 0;
    int failed = 0;
    int samples = 0;
    bit unknown[CASES][OUTPUTS];

    // Clocks
    // clk_div runs at 97 MHz, unrelated to the reference, so the sequencer
    // searches with real counts.
    always #5 clk_ref_running = ~clk_ref_running;
    always #5.15 clk_div_running = ~clk_div_running;

    assign clk_ref = {1'b0, 1'b0, 1'b1, 1'b1, clk_ref_running, clk_ref_running};
    assign clk_div = {1'b0, clk_div_running, 1'b1, clk_div_running, 1'b0, clk_div_running};

    for (genvar i = 0; i < CASES; i++) begin : dut
        delmash_logic logic_top (
            .clk_ref(clk_ref[i]), .clk_div(clk_div[i]), .rst_n(rst_n),
            .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
            .prdata(prdata[i]), .pready(pready[i]),
            .band(band[i]), .icp(icp[i]), .modulus(modulus[i]), .pfd_en(pfd_en[i]), .force_en(force_en[i]),
            .force_sel(force_sel[i]), .div_restart(div_restart[i]), .lock(lock[i]), .error(error[i])
        );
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

    // Sample every output of every case
    // Icarus 13 returns 1 from $isunknown of a concatenation even when every
    // bit is known, so each signal is tested on its own.
    task automatic sample();
        samples++;
        for (int i = 0; i < CASES; i++) begin
            bit now[OUTPUTS];
            now[0]  = $isunknown(prdata[i]);
            now[1]  = $isunknown(pready[i]);
            now[2]  = $isunknown(band[i]);
            now[3]  = $isunknown(icp[i]);
            now[4]  = $isunknown(modulus[i]);
            now[5]  = $isunknown(pfd_en[i]);
            now[6]  = $isunknown(force_en[i]);
            now[7]  = $isunknown(force_sel[i]);
            now[8]  = $isunknown(div_restart[i]);
            now[9]  = $isunknown(lock[i]);
            now[10] = $isunknown(error[i]);
            for (int j = 0; j < OUTPUTS; j++) begin
                if (now[j] && !unknown[i][j])
                    $display("  unknown %s at %0t with %s", output_name[j], $time, case_name[i]);
                if (now[j]) unknown[i][j] = 1'b1;
            end
        end
    endtask

    // APB write on the running reference
    task automatic apb_write(input logic [3:0] address, input logic [31:0] data);
        @(negedge clk_ref_running);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b1;
        paddr   = address;
        pwdata  = data;
        @(negedge clk_ref_running);
        penable = 1'b1;
        @(negedge clk_ref_running);
        psel    = 1'b0;
        penable = 1'bx;
        pwrite  = 1'bx;
        paddr   = 4'hx;
        pwdata  = 32'hxxxx_xxxx;
    endtask

    // APB read on the running reference
    task automatic apb_read(input logic [3:0] address, output logic [31:0] data);
        @(negedge clk_ref_running);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = address;
        @(negedge clk_ref_running);
        penable = 1'b1;
        sample();
        data = prdata[0];
        @(negedge clk_ref_running);
        psel    = 1'b0;
        penable = 1'bx;
        pwrite  = 1'bx;
        paddr   = 4'hx;
    endtask

    // Run with samples at an odd spacing
    task automatic run(input int count);
        repeat (count) begin
            #3.7;
            sample();
        end
    endtask

    initial begin
        int          unknown_outputs;
        logic [31:0] data;

        $display("delmash_logic reset testbench");

        // Name the cases: the reference running, stopped high or stopped
        // low, each with clk_div running or stopped
        case_name = '{
            "clk_ref running, clk_div running",
            "clk_ref running, clk_div stopped low",
            "clk_ref stopped high, clk_div running",
            "clk_ref stopped high, clk_div stopped high",
            "clk_ref stopped low, clk_div running",
            "clk_ref stopped low, clk_div stopped low"
        };
        output_name = '{
            "prdata", "pready", "band", "icp", "modulus", "pfd_en", "force_en", "force_sel", "div_restart",
            "lock", "error"
        };

        // Clock with unknown state before reset
        #40;
        check($isunknown(band[0]) && $isunknown(lock[0]) && $isunknown(modulus[0]),
              "outputs unknown before reset, so the test can see an unknown");

        // Assert reset with the bus unknown and psel low
        rst_n = 1'b0;
        $display("reset asserted at %0t", $time);
        #1;
        run(40);

        // Release and run the sequencer
        rst_n = 1'b1;
        $display("reset released at %0t", $time);
        run(20000);

        // Write a word and the dither, then read back
        apb_write(4'h0, 32'h0006_8000);
        apb_write(4'h4, 32'h0000_0003);
        run(20000);
        apb_read(4'hC, data);
        $display("  STATUS of the running case 0x%h", data);
        apb_read(4'h0, data);
        check(data === 32'h0006_8000, "WORD reads back 6.5 with both clocks running");
        run(20000);

        // Count unknown outputs
        unknown_outputs = 0;
        for (int i = 0; i < CASES; i++) begin
            int count;
            count = 0;
            for (int j = 0; j < OUTPUTS; j++) count += unknown[i][j];
            unknown_outputs += count;
            check(count == 0, $sformatf("%s: no unknown output after reset", case_name[i]));
        end
        check(error[2] === 1'b1 && error[4] === 1'b1 && lock[2] === 1'b0 && pfd_en[2] === 1'b0,
              "a reference that never toggles gives error high, lock and pfd_en low");
        check(force_en[3] === 1'b1 && force_sel[3] === 5'b00100 && modulus[3] === 4'd12 && band[5] === 4'd8,
              "with both clocks stopped the outputs hold their reset values");

        $display("%0d samples of %0d outputs in %0d cases", samples, OUTPUTS, CASES);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "delmash_logic reset test failed");
        $finish;
    end

endmodule

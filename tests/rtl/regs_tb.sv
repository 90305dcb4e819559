// Register block testbench

`timescale 1ns / 1ps

module regs_tb;

    localparam logic [3:0] WORD_ADDR = 4'h0;
    localparam logic [3:0] CTRL_ADDR = 4'h4;
    localparam logic [3:0] MANUAL_ADDR = 4'h8;
    localparam logic [3:0] STATUS_ADDR = 4'hC;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [3:0]  paddr = 4'h0;
    logic [31:0] pwdata = 32'd0;
    logic [31:0] prdata;
    logic        pready;

    logic [19:0] word;
    logic        word_write;
    logic        enable;
    logic        dither;
    logic        recal;
    logic        manual;
    logic [3:0]  manual_band;
    logic [5:0]  manual_icp;
    logic [4:0]  err;

    logic        lock = 1'b0;
    logic        busy = 1'b0;
    logic [3:0]  band = 4'd0;
    logic [5:0]  icp = 6'd0;
    logic        ref_lost = 1'b0;
    logic        no_band = 1'b0;
    logic        trim_fail = 1'b0;
    logic        no_lock = 1'b0;

    int passed = 0;
    int failed = 0;
    int word_writes = 0;
    int recals = 0;

    regs #(.RESET_WORD(20'hC_0000)) dut (
        .clk_ref(clk_ref), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready),
        .word(word), .word_write(word_write), .enable(enable), .dither(dither), .recal(recal),
        .manual(manual), .manual_band(manual_band), .manual_icp(manual_icp), .err(err),
        .lock(lock), .busy(busy), .band(band), .icp(icp), .ref_lost(ref_lost),
        .no_band(no_band), .trim_fail(trim_fail), .no_lock(no_lock)
    );

    always #5 clk_ref = ~clk_ref;

    // Count pulses
    always @(posedge clk_ref) begin
        if (word_write) word_writes++;
        if (recal) recals++;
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

    // APB write, setup and access phases
    task automatic apb_write(input logic [3:0] address, input logic [31:0] data);
        @(negedge clk_ref);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b1;
        paddr   = address;
        pwdata  = data;
        @(negedge clk_ref);
        penable = 1'b1;
        @(posedge clk_ref);
        #1;
        check(pready === 1'b1, $sformatf("pready high in the write to 0x%h", address));
        @(negedge clk_ref);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        pwdata  = 32'hxxxx_xxxx;
        paddr   = 4'hx;
    endtask

    // APB read, data taken in the access phase
    task automatic apb_read(input logic [3:0] address, output logic [31:0] data);
        @(negedge clk_ref);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = address;
        @(negedge clk_ref);
        penable = 1'b1;
        @(posedge clk_ref);
        data = prdata;
        @(negedge clk_ref);
        psel    = 1'b0;
        penable = 1'b0;
        paddr   = 4'hx;
    endtask

    // Pulse one error source for a cycle
    task automatic pulse_error(input int which);
        @(negedge clk_ref);
        case (which)
            1: no_band = 1'b1;
            2: trim_fail = 1'b1;
            4: no_lock = 1'b1;
            default: ref_lost = 1'b1;
        endcase
        @(negedge clk_ref);
        no_band   = 1'b0;
        trim_fail = 1'b0;
        no_lock   = 1'b0;
        ref_lost  = 1'b0;
    endtask

    initial begin
        logic [31:0] data;
        int          writes_before;

        $display("regs testbench");
        #2;
        rst_n = 1'b0;
        #20;
        rst_n = 1'b1;

        // Reset values
        apb_read(WORD_ADDR, data);
        check(data === 32'h000C_0000, $sformatf("WORD resets to 12.0 (0x%h)", data));
        apb_read(CTRL_ADDR, data);
        check(data === 32'h0000_0001, $sformatf("CTRL resets to EN (0x%h)", data));
        apb_read(MANUAL_ADDR, data);
        check(data === 32'h0000_0E08, $sformatf("MANUAL resets to BAND 8, ICP 14 (0x%h)", data));
        apb_read(STATUS_ADDR, data);
        check(data === 32'h0000_0000, $sformatf("STATUS resets to 0 (0x%h)", data));
        check(enable && !dither && !manual && !recal && err == 5'd0, "control outputs at reset");

        // Accept words from 6.0 to 12.0
        writes_before = word_writes;
        apb_write(WORD_ADDR, 32'h0006_0000);
        apb_read(WORD_ADDR, data);
        check(data === 32'h0006_0000 && word == 20'h6_0000, "WORD takes 6.0");
        apb_write(WORD_ADDR, 32'h000B_FFFF);
        apb_read(WORD_ADDR, data);
        check(data === 32'h000B_FFFF, "WORD takes 12 - 2^-16");
        apb_write(WORD_ADDR, 32'h000C_0000);
        apb_read(WORD_ADDR, data);
        check(data === 32'h000C_0000, "WORD takes 12.0");
        apb_write(WORD_ADDR, 32'h0009_8CCD);
        apb_read(WORD_ADDR, data);
        check(data === 32'h0009_8CCD, "WORD takes 9.55");
        check(word_writes - writes_before == 4, "one word_write pulse for each accepted word");
        check(err == 5'd0, "no error after legal words");

        // Refuse words outside the range
        writes_before = word_writes;
        apb_write(WORD_ADDR, 32'h000C_0001);
        apb_read(WORD_ADDR, data);
        check(data === 32'h0009_8CCD, "WORD refuses 12 + 2^-16 and keeps the old word");
        apb_read(STATUS_ADDR, data);
        check(data[5] === 1'b1 && data[6:2] == 5'b01000, "BAD_WORD is STATUS bit 5");
        check(err[3] && error_any(), "BAD_WORD sets the error output");
        apb_write(WORD_ADDR, 32'h0005_FFFF);
        apb_read(WORD_ADDR, data);
        check(data === 32'h0009_8CCD, "WORD refuses 6 - 2^-16");
        apb_write(WORD_ADDR, 32'h0010_0000);
        apb_read(WORD_ADDR, data);
        check(data === 32'h0009_8CCD, "WORD refuses bits above 19");
        apb_write(WORD_ADDR, 32'h0000_0000);
        check(word == 20'h9_8CCD && word_writes == writes_before, "no word_write pulse for a refused word");

        // Clear by writing 1
        apb_write(STATUS_ADDR, 32'h0000_0000);
        check(err[3], "writing 0 keeps BAD_WORD");
        apb_write(STATUS_ADDR, 32'h0000_0020);
        apb_read(STATUS_ADDR, data);
        check(data[6:2] == 5'd0 && !error_any(), "writing 1 to bit 5 clears BAD_WORD");

        // Set and clear each error
        pulse_error(0);
        pulse_error(1);
        pulse_error(2);
        pulse_error(4);
        apb_read(STATUS_ADDR, data);
        check(data[6:2] == 5'b10111, $sformatf("REF_LOST, NO_BAND, TRIM_FAIL, NO_LOCK at bits 2, 3, 4, 6 (0x%h)",
                                               data));
        apb_write(STATUS_ADDR, 32'h0000_0008);
        apb_read(STATUS_ADDR, data);
        check(data[6:2] == 5'b10101, "writing 1 to bit 3 clears NO_BAND alone");
        apb_write(STATUS_ADDR, 32'h0000_007C);
        apb_read(STATUS_ADDR, data);
        check(data[6:2] == 5'd0, "writing 1s clears every error");

        // Keep an error raised during the clear
        @(negedge clk_ref);
        psel    = 1'b1;
        pwrite  = 1'b1;
        paddr   = STATUS_ADDR;
        pwdata  = 32'h0000_0004;
        @(negedge clk_ref);
        penable  = 1'b1;
        ref_lost = 1'b1;
        @(negedge clk_ref);
        psel     = 1'b0;
        penable  = 1'b0;
        ref_lost = 1'b0;
        apb_read(STATUS_ADDR, data);
        check(data[2] === 1'b1, "REF_LOST raised in the clearing cycle stays set");
        apb_write(STATUS_ADDR, 32'h0000_0004);

        // Control fields
        apb_write(CTRL_ADDR, 32'h0000_000A);
        apb_read(CTRL_ADDR, data);
        check(data === 32'h0000_000A && !enable && dither && manual, "CTRL takes DITHER and MANUAL with EN low");
        apb_write(CTRL_ADDR, 32'h0000_0001);
        check(enable && !dither && !manual, "CTRL back to EN");

        // RECAL pulses once and reads 0
        writes_before = recals;
        apb_write(CTRL_ADDR, 32'h0000_0005);
        repeat (3) @(posedge clk_ref);
        check(recals - writes_before == 1, "RECAL gives one pulse of one cycle");
        apb_read(CTRL_ADDR, data);
        check(data === 32'h0000_0001, "RECAL reads 0 and EN stays set");

        // Manual band and code
        apb_write(MANUAL_ADDR, 32'hFFFF_F5F3);
        apb_read(MANUAL_ADDR, data);
        check(data === 32'h0000_3503 && manual_band == 4'd3 && manual_icp == 6'd53,
              $sformatf("MANUAL takes BAND [3:0] and ICP [13:8] only (0x%h)", data));

        // Status fields
        lock = 1'b1;
        busy = 1'b0;
        band = 4'd11;
        icp  = 6'd37;
        apb_read(STATUS_ADDR, data);
        check(data === {14'd0, 6'd37, 4'd11, 1'b0, 5'd0, 1'b0, 1'b1},
              $sformatf("STATUS LOCK bit 0, BAND [11:8], ICP [17:12] (0x%h)", data));
        lock = 1'b0;
        busy = 1'b1;
        apb_read(STATUS_ADDR, data);
        check(data[1:0] == 2'b10, "STATUS BUSY bit 1");

        // Reads outside an access
        #1;
        check(prdata === 32'd0, "prdata is 0 with psel low");
        apb_read(4'h2, data);
        check(data === 32'd0, "a misaligned read returns 0");
        apb_write(4'h1, 32'h0007_0000);
        check(word == 20'h9_8CCD, "a misaligned write is ignored");

        $display("regs: %0d passed, %0d failed", passed, failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "regs testbench failed");
        $finish;
    end

    function automatic bit error_any();
        return |err;
    endfunction

endmodule

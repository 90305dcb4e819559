// delmash logic top

`timescale 1ns / 1ps

module delmash_logic #(
    parameter logic [19:0] RESET_WORD = 20'hC_0000,
    parameter int          K_TRIM = 576,
    parameter int          REACH_BELOW = 1,
    parameter int          REACH_ABOVE = 1,
    parameter int          START_CYCLES = 32,
    parameter int          SEARCH_SETTLE = 16,
    parameter int          EXTREME_SETTLE = 32,
    parameter int          TRIM_SETTLE = 32,
    parameter int          WINDOW = 64,
    parameter int          TRIM_WINDOW = 256,
    parameter int          CLOSE_CYCLES = 16,
    parameter int          LOCK_WINDOWS = 4,
    parameter int          LOCK_TIMEOUT = 16,
    parameter int          CLEAN_CYCLES = 64
) (
    input  logic        clk_ref,
    input  logic        clk_div,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,

    output logic [3:0]  band,
    output logic [5:0]  icp,
    output logic [3:0]  modulus,
    output logic        pfd_en,
    output logic        force_en,
    output logic [4:0]  force_sel,
    output logic        div_restart,
    output logic        lock,
    output logic        error
);

    localparam int COUNT_BITS = 10;

    logic                  rst_ref_n;
    logic                  rst_div_n;
    logic                  ref_lost;
    logic                  ref_lost_ref;

    logic [19:0]           word;
    logic                  word_write;
    logic                  enable;
    logic                  dither;
    logic                  recal;
    logic                  manual;
    logic [3:0]            manual_band;
    logic [5:0]            manual_icp;
    logic [4:0]            err;

    logic                  boundary;
    logic                  count_valid;
    logic [COUNT_BITS-1:0] count;

    logic                  word_take;
    logic [19:0]           word_bus;
    logic                  pfd_request;
    logic                  seq_lock;
    logic                  busy;
    logic                  no_band;
    logic                  trim_fail;
    logic                  no_lock;

    // Release reset in each domain
    sync_reset ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
    sync_reset div_reset (.clk(clk_div), .rst_n(rst_n), .rst_sync_n(rst_div_n));

    // Watch the reference from clk_div
    refwatch watchdog (
        .clk_ref(clk_ref), .rst_ref_n(rst_ref_n), .clk_div(clk_div), .rst_n(rst_n), .ref_lost(ref_lost)
    );

    sync_bits #(.WIDTH(1)) ref_lost_synchroniser (
        .clk(clk_ref), .rst_n(rst_ref_n), .d(ref_lost), .q(ref_lost_ref)
    );

    // Registers
    regs #(.RESET_WORD(RESET_WORD)) registers (
        .clk_ref(clk_ref), .rst_n(rst_ref_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready),
        .word(word), .word_write(word_write), .enable(enable), .dither(dither), .recal(recal),
        .manual(manual), .manual_band(manual_band), .manual_icp(manual_icp), .err(err),
        .lock(seq_lock), .busy(busy), .band(band), .icp(icp), .ref_lost(ref_lost_ref),
        .no_band(no_band), .trim_fail(trim_fail), .no_lock(no_lock)
    );

    // Sequencer
    // It sees the word's upper bits only, which is all that the reach needs.
    sequencer #(
        .K_TRIM(K_TRIM), .REACH_BELOW(REACH_BELOW), .REACH_ABOVE(REACH_ABOVE),
        .START_CYCLES(START_CYCLES), .SEARCH_SETTLE(SEARCH_SETTLE), .EXTREME_SETTLE(EXTREME_SETTLE),
        .TRIM_SETTLE(TRIM_SETTLE), .WINDOW(WINDOW), .TRIM_WINDOW(TRIM_WINDOW),
        .CLOSE_CYCLES(CLOSE_CYCLES), .LOCK_WINDOWS(LOCK_WINDOWS), .LOCK_TIMEOUT(LOCK_TIMEOUT),
        .CLEAN_CYCLES(CLEAN_CYCLES), .COUNT_BITS(COUNT_BITS)
    ) control (
        .clk_ref(clk_ref), .rst_n(rst_ref_n),
        .enable(enable), .manual(manual), .recal(recal), .word_upper(word[19:10]), .word_write(word_write),
        .manual_band(manual_band), .manual_icp(manual_icp), .ref_lost(ref_lost_ref),
        .boundary(boundary), .count_valid(count_valid), .count(count),
        .word_take(word_take), .active_upper(word_bus[19:8]),
        .band(band), .icp(icp), .pfd_en(pfd_request), .force_en(force_en), .force_sel(force_sel),
        .div_restart(div_restart), .lock(seq_lock), .busy(busy),
        .no_band(no_band), .trim_fail(trim_fail), .no_lock(no_lock)
    );

    // Count clk_div in reference windows
    counter #(.WIDTH(COUNT_BITS)) window_counter (
        .clk_ref(clk_ref), .rst_ref_n(rst_ref_n), .boundary(boundary), .valid(count_valid), .count(count),
        .clk_div(clk_div), .rst_div_n(rst_div_n)
    );

    // Hand the word to clk_div
    // The bus holds still from the request toggle until its acknowledge
    // returns, so mash11 loads it whole at one clk_div edge. A word taken
    // while a transfer is in flight waits for it, then sends the register.
    // The first transfer after reset always carries the word, so the bus
    // needs no reset of its own.
    logic        dither_bus;
    logic        take_pending;
    logic        send_word;
    logic        send_ready;
    logic        word_request;
    logic        word_acknowledge;
    logic        word_acknowledge_ref;
    logic        word_request_div;
    logic        load;

    assign send_word  = word_take || take_pending;
    assign send_ready = word_acknowledge_ref == word_request && (send_word || dither != dither_bus);

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            dither_bus   <= 1'b0;
            word_request <= 1'b0;
            take_pending <= 1'b1;
        end else if (send_ready) begin
            dither_bus   <= dither;
            word_request <= ~word_request;
            take_pending <= 1'b0;
        end else if (word_take) begin
            take_pending <= 1'b1;
        end
    end

    always_ff @(posedge clk_ref) if (send_ready && send_word) word_bus <= word;

    sync_bits #(.WIDTH(1)) request_synchroniser (
        .clk(clk_div), .rst_n(rst_div_n), .d(word_request), .q(word_request_div)
    );

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) word_acknowledge <= 1'b0;
        else            word_acknowledge <= word_request_div;
    end

    assign load = word_request_div ^ word_acknowledge;

    sync_bits #(.WIDTH(1)) acknowledge_synchroniser (
        .clk(clk_ref), .rst_n(rst_ref_n), .d(word_acknowledge), .q(word_acknowledge_ref)
    );

    // Modulator
    // Its step output serves the modulator's own testbench only.
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [2:0] step;
    /* verilator lint_on UNUSEDSIGNAL */

    mash11 #(.RESET_WORD(RESET_WORD)) modulator (
        .clk_div(clk_div), .rst_n(rst_div_n), .load(load), .word(word_bus), .dither(dither_bus),
        .modulus(modulus), .y(step)
    );

    // Act on a lost reference at once
    // These gates take REF_LOST straight from clk_div, so they work with
    // clk_ref stopped.
    assign lock   = seq_lock & ~ref_lost;
    assign pfd_en = pfd_request & ~ref_lost;
    assign error  = (|err) | ref_lost;

endmodule

// Reference watchdog

`timescale 1ns / 1ps

module refwatch #(
    parameter int STILL_CYCLES = 32,
    parameter int RETURN_STEPS = 8
) (
    input  logic clk_ref,
    input  logic rst_ref_n,
    input  logic clk_div,
    input  logic rst_n,
    output logic ref_lost
);

    localparam int STILL_BITS = $clog2(STILL_CYCLES);

    logic                  rst_watch_n;
    logic [3:0]            gray;
    logic [3:0]            binary;
    logic [3:0]            binary_next;
    logic [3:0]            gray_sync;
    logic [3:0]            gray_seen;
    logic                  moved;
    logic [STILL_BITS-1:0] still;

    // Step the Gray count on clk_ref
    // A Gray count moves one bit at a time, so clk_div can sample it at any
    // phase, and it keeps moving when clk_div is edge-aligned with clk_ref.
    assign binary      = {gray[3], gray[3] ^ gray[2], ^gray[3:1], ^gray};
    assign binary_next = binary + 4'd1;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) gray <= 4'd0;
        else            gray <= binary_next ^ (binary_next >> 1);
    end

    // Release reset in clk_div alone
    // The watchdog must run when clk_ref never starts, so it takes nothing
    // from the clk_ref reset.
    sync_reset watch_reset (.clk(clk_div), .rst_n(rst_n), .rst_sync_n(rst_watch_n));

    // Sample the count in clk_div
    sync_bits #(.WIDTH(4)) gray_synchroniser (
        .clk(clk_div), .rst_n(rst_watch_n), .d(gray), .q(gray_sync)
    );

    assign moved = gray_sync != gray_seen;

    // Flag a count that stands still
    // Once the flag is up the same counter counts moves, and the flag
    // clears only after several, so clk_ref sees it for a few cycles when
    // the reference returns.
    always_ff @(posedge clk_div or negedge rst_watch_n) begin
        if (!rst_watch_n) begin
            gray_seen <= 4'd0;
            still     <= '0;
            ref_lost  <= 1'b0;
        end else begin
            gray_seen <= gray_sync;
            if (ref_lost) begin
                if (moved) begin
                    still <= still + 1'b1;
                    if (still == STILL_BITS'(RETURN_STEPS - 1)) begin
                        still    <= '0;
                        ref_lost <= 1'b0;
                    end
                end
            end else if (moved) begin
                still <= '0;
            end else if (still == STILL_BITS'(STILL_CYCLES - 1)) begin
                still    <= '0;
                ref_lost <= 1'b1;
            end else begin
                still <= still + 1'b1;
            end
        end
    end

endmodule

// Windowed clk_div counter

`timescale 1ns / 1ps

module counter #(
    parameter int WIDTH = 10
) (
    input  logic             clk_ref,
    input  logic             rst_ref_n,
    input  logic             boundary,
    output logic             valid,
    output logic [WIDTH-1:0] count,

    input  logic             clk_div,
    input  logic             rst_div_n
);

    logic             window_toggle;
    logic             window_sync;
    logic             window_seen;
    logic             window_edge;
    logic [WIDTH-1:0] running;
    logic             result_toggle;
    logic             result_sync;
    logic             result_seen;

    // Toggle at each boundary
    // One toggle both closes a window and opens the next, so windows are
    // contiguous and every clk_div edge falls in exactly one of them.
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) window_toggle <= 1'b0;
        else if (boundary) window_toggle <= ~window_toggle;
    end

    // Bring the toggle into clk_div
    sync_bits #(.WIDTH(1)) window_synchroniser (
        .clk(clk_div), .rst_n(rst_div_n), .d(window_toggle), .q(window_sync)
    );

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) window_seen <= 1'b0;
        else            window_seen <= window_sync;
    end

    assign window_edge = window_sync ^ window_seen;

    // Count clk_div edges and hand over the result
    // The edge that sees the boundary is the first of the new window. The
    // result stays put until the next boundary, long after clk_ref reads it.
    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            running       <= '0;
            result_toggle <= 1'b0;
        end else if (window_edge) begin
            running       <= WIDTH'(1);
            result_toggle <= ~result_toggle;
        end else if (running != '1) begin
            running <= running + 1'b1;
        end
    end

    // Keep the result
    // It is read only after its toggle, so it needs no reset.
    always_ff @(posedge clk_div) if (window_edge) count <= running;

    // Return the handshake to clk_ref
    sync_bits #(.WIDTH(1)) result_synchroniser (
        .clk(clk_ref), .rst_n(rst_ref_n), .d(result_toggle), .q(result_sync)
    );

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) result_seen <= 1'b0;
        else            result_seen <= result_sync;
    end

    assign valid = result_sync ^ result_seen;

endmodule

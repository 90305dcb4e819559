// MASH 1-1 sequence dump

`timescale 1ns / 1ps

module mash11_dump_tb;

    logic              clk_div = 1'b0;
    logic              rst_n = 1'b0;
    logic              load = 1'b0;
    logic [19:0]       word;
    logic              dither;
    logic [3:0]        modulus;
    logic signed [2:0] y;
    int                count;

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

    // Load the word at the first edge after reset, then print y at every edge
    initial begin
        if (!$value$plusargs("word=%h", word)) word = 20'h6_0400;
        if (!$value$plusargs("dither=%d", dither)) dither = 1'b0;
        if (!$value$plusargs("count=%d", count)) count = 4096;
        #12 rst_n = 1'b1;
        @(negedge clk_div) load = 1'b1;
        @(negedge clk_div) load = 1'b0;
        repeat (count) begin
            @(negedge clk_div);
            $display("%0d", y);
        end
        $finish;
    end

endmodule

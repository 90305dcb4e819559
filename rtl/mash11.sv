// MASH 1-1 modulator

`timescale 1ns / 1ps

module mash11 #(
    parameter logic [19:0] RESET_WORD = 20'hC_0000
) (
    input  logic              clk_div,
    input  logic              rst_n,
    input  logic              load,
    input  logic [19:0]       word,
    input  logic              dither,
    output logic [3:0]        modulus,
    output logic signed [2:0] y
);

    logic [3:0]  integer_part;
    logic [15:0] fraction;
    logic        dither_enable;
    logic [16:0] lfsr;
    logic [15:0] accumulator1;
    logic [15:0] accumulator2;
    logic        carry1;
    logic        carry1_delayed;
    logic        carry2;
    logic        carry2_delayed;
    logic        bypass;
    logic        dither_bit;
    logic [16:0] sum1;
    logic [16:0] sum2;
    logic [2:0]  step;

    // Load the word
    // The dither enable is taken with the word so that no level from the
    // register clock is ever sampled here without the handshake.
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            integer_part  <= RESET_WORD[19:16];
            fraction      <= RESET_WORD[15:0];
            dither_enable <= 1'b0;
        end else if (load) begin
            integer_part  <= word[19:16];
            fraction      <= word[15:0];
            dither_enable <= dither;
        end
    end

    // Step the dither sequence (x^17 + x^14 + 1)
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) lfsr <= 17'h1_FFFF;
        else        lfsr <= {lfsr[15:0], lfsr[16] ^ lfsr[13]};
    end

    // Add the fraction and the first error
    // The second stage adds the first accumulator's registered value, so the
    // first carry is delayed one cycle to match and each path holds one adder.
    assign bypass     = fraction == 16'd0;
    assign dither_bit = dither_enable & lfsr[0];
    assign sum1       = {1'b0, accumulator1} + {1'b0, fraction} + {16'd0, dither_bit};
    assign sum2       = {1'b0, accumulator2} + {1'b0, accumulator1};

    // Accumulate
    // A zero fraction clears both stages, so a fractional word always starts
    // from the same state.
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            {carry1, accumulator1} <= 17'd0;
            {carry2, accumulator2} <= 17'd0;
            carry1_delayed         <= 1'b0;
            carry2_delayed         <= 1'b0;
        end else if (bypass) begin
            {carry1, accumulator1} <= 17'd0;
            {carry2, accumulator2} <= 17'd0;
            carry1_delayed         <= 1'b0;
            carry2_delayed         <= 1'b0;
        end else begin
            {carry1, accumulator1} <= sum1;
            {carry2, accumulator2} <= sum2;
            carry1_delayed         <= carry1;
            carry2_delayed         <= carry2;
        end
    end

    // Combine the carries, -1 to +2
    assign step = {2'b00, carry1_delayed} + {2'b00, carry2} - {2'b00, carry2_delayed};

    // Register the modulus
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            modulus <= RESET_WORD[19:16];
            y       <= 3'sd0;
        end else if (bypass) begin
            modulus <= integer_part;
            y       <= 3'sd0;
        end else begin
            modulus <= integer_part + {step[2], step};
            y       <= step;
        end
    end

endmodule

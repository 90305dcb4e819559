// APB register block

`timescale 1ns / 1ps

module regs #(
    parameter logic [19:0] RESET_WORD = 20'hC_0000
) (
    input  logic        clk_ref,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,

    output logic [19:0] word,
    output logic        word_write,
    output logic        enable,
    output logic        dither,
    output logic        recal,
    output logic        manual,
    output logic [3:0]  manual_band,
    output logic [5:0]  manual_icp,
    output logic [4:0]  err,

    input  logic        lock,
    input  logic        busy,
    input  logic [3:0]  band,
    input  logic [5:0]  icp,
    input  logic        ref_lost,
    input  logic        no_band,
    input  logic        trim_fail,
    input  logic        no_lock
);

    localparam logic [1:0] WORD_REG   = 2'd0;
    localparam logic [1:0] CTRL_REG   = 2'd1;
    localparam logic [1:0] MANUAL_REG = 2'd2;
    localparam logic [1:0] STATUS_REG = 2'd3;

    logic [1:0] offset;
    logic       access;
    logic       write;
    logic       word_ok;
    logic       bad_word;
    logic [4:0] err_set;
    logic [4:0] err_clear;

    assign pready = 1'b1;
    assign offset = paddr[3:2];
    assign access = psel && paddr[1:0] == 2'b00;
    assign write  = access && penable && pwrite;

    // Check the word, 6.0 to 12.0
    assign word_ok  = pwdata[31:20] == 12'd0
                      && ((pwdata[19:16] >= 4'd6 && pwdata[19:16] <= 4'd11) || pwdata[19:0] == 20'hC_0000);
    assign bad_word = write && offset == WORD_REG && !word_ok;

    // Write the registers
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            word        <= RESET_WORD;
            word_write  <= 1'b0;
            enable      <= 1'b1;
            dither      <= 1'b0;
            recal       <= 1'b0;
            manual      <= 1'b0;
            manual_band <= 4'd8;
            manual_icp  <= 6'd14;
        end else begin
            word_write <= 1'b0;
            recal      <= 1'b0;
            if (write) begin
                case (offset)
                    WORD_REG: if (word_ok) begin
                        word       <= pwdata[19:0];
                        word_write <= 1'b1;
                    end
                    CTRL_REG: begin
                        enable <= pwdata[0];
                        dither <= pwdata[1];
                        recal  <= pwdata[2];
                        manual <= pwdata[3];
                    end
                    MANUAL_REG: begin
                        manual_band <= pwdata[3:0];
                        manual_icp  <= pwdata[13:8];
                    end
                    default: ;
                endcase
            end
        end
    end

    // Set and clear the error bits
    // A set in the same cycle as a clear wins, so no event is lost.
    assign err_set   = {no_lock, bad_word, trim_fail, no_band, ref_lost};
    assign err_clear = (write && offset == STATUS_REG) ? pwdata[6:2] : 5'd0;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) err <= 5'd0;
        else        err <= (err & ~err_clear) | err_set;
    end

    // Read back
    always_comb begin
        prdata = 32'd0;
        if (access && !pwrite) begin
            case (offset)
                WORD_REG:   prdata[19:0] = word;
                CTRL_REG:   prdata[3:0]  = {manual, 1'b0, dither, enable};
                MANUAL_REG: begin
                    prdata[3:0]  = manual_band;
                    prdata[13:8] = manual_icp;
                end
                default: begin
                    prdata[0]     = lock;
                    prdata[1]     = busy;
                    prdata[6:2]   = err;
                    prdata[11:8]  = band;
                    prdata[17:12] = icp;
                end
            endcase
        end
    end

endmodule

// =============================================================================
// ashmap_logic.sv  Trim search and word decoders
// =============================================================================

`timescale 1ns / 1ps

module ashmap_logic (
    input  logic       CLK_D,
    input  logic       CLK_T,
    input  logic       RST_N,
    input  logic       RANGE,
    input  logic       TRIM_START,
    input  logic       CMP_OUT,
    input  logic [6:0] WORD_A,
    input  logic [6:0] WORD_B,
    output logic [4:0] TRIM,
    output logic       TRIM_HALF,
    output logic       S_HOLD,
    output logic       CMP_CLK,
    output logic       TRIM_DONE,
    output logic       TRIM_SAT,
    output logic [9:0] A_BIT,
    output logic       A_SIGN,
    output logic [9:0] B_BIT,
    output logic       B_SIGN
);

    ashmap_sar sar (
        .clk       (CLK_T),
        .rst_n     (RST_N),
        .range_sel (RANGE),
        .start     (TRIM_START),
        .cmp_out   (CMP_OUT),
        .trim      (TRIM),
        .trim_half (TRIM_HALF),
        .s_hold    (S_HOLD),
        .cmp_clk   (CMP_CLK),
        .done      (TRIM_DONE),
        .sat       (TRIM_SAT)
    );

    ashmap_decoder decoder_a (.clk(CLK_D), .rst_n(RST_N), .word(WORD_A), .bits(A_BIT), .sign(A_SIGN));
    ashmap_decoder decoder_b (.clk(CLK_D), .rst_n(RST_N), .word(WORD_B), .bits(B_BIT), .sign(B_SIGN));

endmodule

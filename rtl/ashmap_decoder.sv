// =============================================================================
// ashmap_decoder.sv  Sign-magnitude word to cell bits
// =============================================================================

`timescale 1ns / 1ps

module ashmap_decoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] word,
    output logic [9:0] bits,
    output logic       sign
);

    logic [6:0] word_q;
    logic [2:0] high;
    logic [9:0] decoded;

    // Thermometer MSBs, binary LSBs
    assign high    = word_q[5:3];
    assign decoded = {high > 3'd6, high > 3'd5, high > 3'd4, high > 3'd3,
                      high > 3'd2, high > 3'd1, high > 3'd0, word_q[2:0]};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) word_q <= '0;
        else        word_q <= word;

    // Bits leave on the falling edge, half a data period away from the
    // array's retiming clocks
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            bits <= '0;
            sign <= 1'b0;
        end else begin
            bits <= decoded;
            sign <= word_q[6];
        end

endmodule

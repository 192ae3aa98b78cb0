// =============================================================================
// ashmap_word.sv  Cells of one word, real-valued
// =============================================================================

`timescale 1ns / 1fs

module ashmap_word #(
    parameter int  WORD      = 0,
    parameter real IU        = 16.129e-6,
    parameter real SIGMA     = 0.0,
    parameter real GAIN      = 1.0,
    parameter real DATA1     = 0.3,
    parameter real DATA2     = 0.876,
    parameter real RISE      = 0.2,
    parameter real FALL      = 0.2
) (
    input  logic       data_clk,
    input  logic       lo,
    input  logic [9:0] bits,
    input  logic       sign,
    output real        current
);

    // Bits 9 to 3 are thermometer cells of eight units, bits 2 and 1 binary
    // cells of four and two, each split into two halves. The 1-unit bit_index of
    // bit 0 is one undivided half that takes its data with the first halves.
    localparam int HALVES = 19;
    real  carry [0:HALVES];
    real  zero = 0.0;

    assign carry[0] = zero;
    assign current  = carry[HALVES];

    genvar bit_index;
    generate for (bit_index = 0; bit_index < 10; bit_index++) begin : cells
        localparam int UNITS = bit_index >= 3 ? 8 : (1 << bit_index);
        localparam int SLOT  = bit_index == 0 ? 0 : 2 * bit_index - 1;

        if (bit_index == 0) begin : whole
            ashmap_half #(.UNITS(1), .INDEX(100 * WORD), .IU(IU), .SIGMA(SIGMA), .GAIN(GAIN), .DATA(DATA1),
                          .RISE(RISE), .FALL(FALL))
                half (.data_clk(data_clk), .lo(lo), .bit_in(bits[0]), .sign_in(sign),
                      .carry_in(carry[0]), .carry_out(carry[1]));
        end else begin : split
            ashmap_half #(.UNITS(UNITS / 2), .INDEX(100 * WORD + 2 * bit_index), .IU(IU), .SIGMA(SIGMA), .GAIN(GAIN),
                          .DATA(DATA1), .RISE(RISE), .FALL(FALL))
                first (.data_clk(data_clk), .lo(lo), .bit_in(bits[bit_index]), .sign_in(sign),
                       .carry_in(carry[SLOT]), .carry_out(carry[SLOT + 1]));
            ashmap_half #(.UNITS(UNITS / 2), .INDEX(100 * WORD + 2 * bit_index + 1), .IU(IU), .SIGMA(SIGMA), .GAIN(GAIN),
                          .DATA(DATA2), .RISE(RISE), .FALL(FALL))
                second (.data_clk(data_clk), .lo(lo), .bit_in(bits[bit_index]), .sign_in(sign),
                        .carry_in(carry[SLOT + 1]), .carry_out(carry[SLOT + 2]));
        end
    end endgenerate

endmodule

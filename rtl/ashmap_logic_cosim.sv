// =============================================================================
// ashmap_logic_cosim.sv  One-vector wrapper for ngspice co-simulation
// =============================================================================

`timescale 1ns / 1ps

// XSPICE lists the nodes of a vector most significant bit first, and a
// co-simulated module with many ports can come up in another port order, so
// every signal crosses in one input and one output vector.
module ashmap_logic_cosim (
    input  logic [19:0] din,
    output logic [31:0] dout
);

    ashmap_logic logic_top (
        .CLK_D      (din[19]),
        .CLK_T      (din[18]),
        .RST_N      (din[17]),
        .RANGE      (din[16]),
        .TRIM_START (din[15]),
        .CMP_OUT    (din[14]),
        .WORD_A     (din[13:7]),
        .WORD_B     (din[6:0]),
        .TRIM       (dout[31:27]),
        .TRIM_HALF  (dout[26]),
        .S_HOLD     (dout[25]),
        .CMP_CLK    (dout[24]),
        .TRIM_DONE  (dout[23]),
        .TRIM_SAT   (dout[22]),
        .A_BIT      (dout[21:12]),
        .A_SIGN     (dout[11]),
        .B_BIT      (dout[10:1]),
        .B_SIGN     (dout[0])
    );

endmodule

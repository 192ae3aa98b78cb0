// =============================================================================
// ashmap_half.sv  One half-cell of the array, real-valued
// =============================================================================

`timescale 1ns / 1fs

module ashmap_half #(
    parameter int  UNITS     = 4,
    parameter int  INDEX     = 0,
    parameter real IU        = 16.129e-6,
    parameter real SIGMA     = 0.0,
    parameter real GAIN      = 1.0,
    parameter real DATA      = 0.3,
    parameter real RISE      = 0.2,
    parameter real FALL      = 0.2
) (
    input  logic data_clk,
    input  logic lo,
    input  logic bit_in,
    input  logic sign_in,
    input  real  carry_in,
    output real  carry_out
);

    real weight, current = 0.0;
    logic bit_q = 1'b0, sign_q = 1'b0, lo_q = 1'b1;

    // -------------------------------------------------------------------------
    // Current of the half with its own unit draws
    // -------------------------------------------------------------------------
    // Each unit draws its own deviation, so a half of four units spreads by
    // SIGMA/2 and the 1-unit cell by SIGMA.
    initial begin
        integer seed, run_seed, unit;
        weight = 0.0;
        run_seed = 0;
        void'($value$plusargs("seed=%d", run_seed));
        seed = 7919 * run_seed + 101 * INDEX + 17;
        for (unit = 0; unit < UNITS; unit++)
            weight += 1.0 + ($test$plusargs("mismatch") ? SIGMA * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0);
        weight *= IU * GAIN;
    end

    // -------------------------------------------------------------------------
    // Switch instants
    // -------------------------------------------------------------------------
    // LO edges reach the switches RISE or FALL after the source edge, and a
    // new bit or sign DATA after the LO_I edge that opens the data window.
    always @(posedge lo) lo_q <= #(RISE) 1'b1;
    always @(negedge lo) lo_q <= #(FALL) 1'b0;

    always @(posedge data_clk) begin
        bit_q  <= #(DATA) bit_in;
        sign_q <= #(DATA) sign_in;
    end

    // -------------------------------------------------------------------------
    // Steering
    // -------------------------------------------------------------------------
    // A one bit steers the half to the leg of its sign while the LO line is
    // high and to the other leg while it is low; a zero bit splits it.
    always @(lo_q or bit_q or sign_q)
        current = bit_q ? weight * (sign_q ? -1.0 : 1.0) * (lo_q ? 1.0 : -1.0) : 0.0;

    assign carry_out = carry_in + current;

endmodule

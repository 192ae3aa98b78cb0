// =============================================================================
// ashmap_replica.sv  Real-number trim DAC, range mirror and replica
// =============================================================================

`timescale 1ns / 1ps

module ashmap_replica #(
    parameter real IREF  = 64.5e-6,
    parameter real RATIO = 4.0,
    parameter real ERROR = 0.0
) (
    input  logic [4:0] trim,
    input  logic       trim_half,
    input  logic       range_sel,
    output real        unit,
    output real        replica
);

    localparam logic [63:0] NAN = 64'h7FF8_0000_0000_0000;

    real trimmed;

    // Icarus reads an unknown code as 0 in a real expression, so an unknown
    // input gives NaN instead, which the comparator turns into x.
    assign trimmed = $isunknown({trim, trim_half, range_sel}) ? $bitstoreal(NAN)
                   : IREF * (40.0 + trim + 0.5 * trim_half) / 52.0;

    assign unit    = range_sel ? trimmed : trimmed / RATIO;
    assign replica = 8.0 * unit * (1.0 + ERROR);

endmodule

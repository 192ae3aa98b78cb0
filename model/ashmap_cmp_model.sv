// =============================================================================
// ashmap_cmp_model.sv  Trim comparator as the search sees it
// =============================================================================

`timescale 1ns / 1ps

// A positive OFFSET makes IREF_EXT look larger than it is.
module ashmap_cmp_model #(
    parameter real OFFSET = 0.0
) (
    input  logic cmp_clk,
    input  logic s_hold,
    input  real  i_ext,
    input  real  i_replica,
    output logic cmp_out
);

    int strobes_held = 0;

    // Undefined until the first strobe, as the latch is after power-up
    initial cmp_out = 1'bx;

    // A strobe with S held, or with an unknown current (NaN), decides
    // nothing, so it gives x and is counted for the bench.
    always @(posedge cmp_clk)
        if (s_hold !== 1'b0) begin
            strobes_held++;
            $display("HELD %.3f ns: comparator strobed while S_HOLD is %b", $realtime, s_hold);
            cmp_out <= 1'bx;
        end else if (i_ext != i_ext || i_replica != i_replica)
            cmp_out <= 1'bx;
        else
            cmp_out <= i_replica < i_ext + OFFSET;

endmodule

// =============================================================================
// ashmap_lo.sv  LO phases and data clock window at their sources
// =============================================================================

`timescale 1ns / 1fs

module ashmap_lo #(
    parameter real TLO      = 2.304562,
    parameter real LO_START = 100.0
) (
    output logic lo_i,
    output logic lo_q,
    output logic clk_d,
    output logic data_clk
);

    // Held with LO_I and LO_Q high until LO_START. LO_I then falls and rises
    // half a period later; LO_Q lags it by a quarter.
    initial begin
        lo_i = 1'b1;
        #(LO_START);
        forever begin
            lo_i = 1'b0;
            #(TLO / 2);
            lo_i = 1'b1;
            #(TLO / 2);
        end
    end

    always @(lo_i) lo_q <= #(TLO / 4) lo_i;
    initial lo_q = 1'b1;

    // CLK_D is one LO period wide once every four, rising an eighth of a
    // period before LO_I, on the same grid before and after the LO starts.
    initial begin
        real first;
        clk_d = 1'b0;
        first = LO_START + 3.0 * TLO / 8.0;
        while (first > 4.0 * TLO) first -= 4.0 * TLO;
        #(first);
        forever begin
            clk_d = 1'b1;
            #(TLO);
            clk_d = 1'b0;
            #(3.0 * TLO);
        end
    end

    // Data clock of the first halves, the window gated by LO_I
    assign data_clk = clk_d & lo_i;

endmodule

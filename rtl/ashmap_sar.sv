// =============================================================================
// ashmap_sar.sv  Successive-approximation trim search
// =============================================================================

`timescale 1ns / 1ps

module ashmap_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range_sel,
    input  logic       start,
    input  logic       cmp_out,
    output logic [4:0] trim,
    output logic       trim_half,
    output logic       s_hold,
    output logic       cmp_clk,
    output logic       done,
    output logic       sat
);

    localparam logic [4:0] RESET_CODE = 5'd12;
    localparam logic [4:0] TOP_CODE   = 5'd31;

    // Phase of a trial between two CLK_T edges
    typedef enum logic [1:0] {SETTLE, SETTLE_LATE, INTEGRATE, STROBE} phase_t;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    logic [1:0][4:0] code_q, code_d;
    logic [1:0]      done_q, done_d;
    logic [1:0]      sat_q, sat_d;
    logic [4:0]      trial_q, trial_d;
    logic [2:0]      bit_q, bit_d;
    logic            busy_q, busy_d;
    logic            checking_q, checking_d;
    logic            range_q, range_d;
    logic            start_q;
    phase_t          phase_q, phase_d;

    logic [4:0] kept;
    logic       outside;

    assign kept    = cmp_out ? trial_q : (trial_q & ~(5'd1 << bit_q));
    assign outside = (trial_q == 5'd0 && !cmp_out) || (trial_q == TOP_CODE && cmp_out);

    // -------------------------------------------------------------------------
    // Next state
    // -------------------------------------------------------------------------
    always_comb begin
        code_d     = code_q;
        done_d     = done_q;
        sat_d      = sat_q;
        trial_d    = trial_q;
        bit_d      = bit_q;
        busy_d     = busy_q;
        checking_d = checking_q;
        range_d    = range_q;
        phase_d    = phase_q;

        if (!busy_q) begin
            if (start && !start_q) begin
                busy_d            = 1'b1;
                checking_d        = 1'b0;
                range_d           = range_sel;
                bit_d             = 3'd4;
                trial_d           = 5'b10000;
                phase_d           = SETTLE;
                done_d[range_sel] = 1'b0;
                sat_d[range_sel]  = 1'b0;
            end
        end else begin
            case (phase_q)
                SETTLE:      phase_d = SETTLE_LATE;
                SETTLE_LATE: phase_d = INTEGRATE;
                INTEGRATE:   phase_d = STROBE;

                STROBE: begin
                    phase_d = SETTLE;
                    if (!checking_q) begin
                        if (bit_q == 3'd0) begin
                            checking_d = 1'b1;
                            trial_d    = kept;
                        end else begin
                            bit_d   = bit_q - 3'd1;
                            trial_d = kept | (5'd1 << (bit_q - 3'd1));
                        end
                    end else begin
                        busy_d          = 1'b0;
                        code_d[range_q] = trial_q;
                        done_d[range_q] = 1'b1;
                        sat_d[range_q]  = outside;
                    end
                end
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Registers and registered outputs
    // -------------------------------------------------------------------------
    // The end check at code 31 is the one comparison with the half LSB on.
    // No code lies above 31, so only the half LSB tells a right answer of 31
    // from a target beyond the span.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_q     <= {RESET_CODE, RESET_CODE};
            done_q     <= '0;
            sat_q      <= '0;
            trial_q    <= RESET_CODE;
            bit_q      <= 3'd4;
            busy_q     <= 1'b0;
            checking_q <= 1'b0;
            range_q    <= 1'b0;
            start_q    <= 1'b0;
            phase_q    <= SETTLE;
            trim       <= RESET_CODE;
            trim_half  <= 1'b0;
            s_hold     <= 1'b1;
            cmp_clk    <= 1'b0;
            done       <= 1'b0;
            sat        <= 1'b0;
        end else begin
            code_q     <= code_d;
            done_q     <= done_d;
            sat_q      <= sat_d;
            trial_q    <= trial_d;
            bit_q      <= bit_d;
            busy_q     <= busy_d;
            checking_q <= checking_d;
            range_q    <= range_d;
            start_q    <= start;
            phase_q    <= phase_d;

            if (busy_d) begin
                trim      <= trial_d;
                trim_half <= checking_d && trial_d == TOP_CODE;
                s_hold    <= phase_d == SETTLE || phase_d == SETTLE_LATE;
                cmp_clk   <= phase_d == STROBE;
                done      <= 1'b0;
                sat       <= 1'b0;
            end else begin
                trim      <= code_d[range_sel];
                trim_half <= done_d[range_sel];
                s_hold    <= 1'b1;
                cmp_clk   <= 1'b0;
                done      <= done_d[range_sel];
                sat       <= sat_d[range_sel];
            end
        end
    end

endmodule

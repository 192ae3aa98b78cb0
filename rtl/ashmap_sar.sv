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

    typedef enum logic [1:0] {APPLY, RELEASE, STROBE, STORE} phase_t;

    logic [4:0] code_low, code_high;
    logic [4:0] result;
    logic [2:0] bit_index;
    logic       busy, checking, range_kept, start_seen;
    phase_t     phase;

    // Trial codes and stored codes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_low   <= RESET_CODE;
            code_high  <= RESET_CODE;
            result     <= '0;
            bit_index  <= 3'd4;
            busy       <= 1'b0;
            checking   <= 1'b0;
            range_kept <= 1'b0;
            start_seen <= 1'b0;
            phase      <= APPLY;
            trim       <= RESET_CODE;
            trim_half  <= 1'b1;
            s_hold     <= 1'b1;
            cmp_clk    <= 1'b0;
            done       <= 1'b0;
            sat        <= 1'b0;
        end else begin
            start_seen <= start;

            if (!busy) begin
                s_hold    <= 1'b1;
                cmp_clk   <= 1'b0;
                trim_half <= 1'b1;
                trim      <= range_sel ? code_high : code_low;

                if (start && !start_seen) begin
                    busy       <= 1'b1;
                    checking   <= 1'b0;
                    range_kept <= range_sel;
                    result     <= '0;
                    bit_index  <= 3'd4;
                    phase      <= RELEASE;
                    trim       <= 5'b10000;
                    trim_half  <= 1'b0;
                    done       <= 1'b0;
                    sat        <= 1'b0;
                end
            end else begin
                case (phase)
                    APPLY: begin
                        phase <= RELEASE;
                    end

                    RELEASE: begin
                        s_hold <= 1'b0;
                        phase  <= STROBE;
                    end

                    STROBE: begin
                        cmp_clk <= 1'b1;
                        phase   <= STORE;
                    end

                    STORE: begin
                        cmp_clk <= 1'b0;
                        s_hold  <= 1'b1;
                        phase   <= APPLY;

                        if (!checking) begin
                            logic [4:0] kept;
                            kept = cmp_out ? trim : (trim & ~(5'd1 << bit_index));
                            result <= kept;
                            if (bit_index == 3'd0) begin
                                // Extra comparison at the end code, with the half LSB
                                // only at the top so that a right answer of 31 stays clean
                                checking  <= 1'b1;
                                trim      <= kept;
                                trim_half <= (kept == 5'd31);
                            end else begin
                                bit_index <= bit_index - 3'd1;
                                trim      <= kept | (5'd1 << (bit_index - 3'd1));
                            end
                        end else begin
                            sat       <= (result == 5'd0 && !cmp_out) || (result == 5'd31 && cmp_out);
                            busy      <= 1'b0;
                            done      <= 1'b1;
                            trim_half <= 1'b1;
                            if (range_kept) code_high <= result;
                            else            code_low  <= result;
                        end
                    end
                endcase
            end
        end
    end

endmodule

// =============================================================================
// tb_logic_reset.sv  Unknown output bits of the logic after reset
// =============================================================================

`timescale 1ns / 1ps

module tb_logic_reset;

    localparam int CLK_T_EDGES = 8;
    localparam int CLK_D_EDGES = 16;

    // Clocks stay low through reset, so that a register without a reset
    // keeps its x until the first check.
    logic       clk_d = 0, clk_t = 0, range_sel = 1, trim_start = 0, cmp_out = 1;
    logic       rst_n;
    logic [6:0] word_a = 7'b1010101, word_b = 7'b0110011;
    logic [4:0] trim;
    logic       trim_half, s_hold, cmp_clk, trim_done, trim_sat, a_sign, b_sign;
    logic [9:0] a_bit, b_bit;

    ashmap_logic dut (
        .CLK_D(clk_d), .CLK_T(clk_t), .RST_N(rst_n), .RANGE(range_sel),
        .TRIM_START(trim_start), .CMP_OUT(cmp_out), .WORD_A(word_a), .WORD_B(word_b),
        .TRIM(trim), .TRIM_HALF(trim_half), .S_HOLD(s_hold), .CMP_CLK(cmp_clk),
        .TRIM_DONE(trim_done), .TRIM_SAT(trim_sat),
        .A_BIT(a_bit), .A_SIGN(a_sign), .B_BIT(b_bit), .B_SIGN(b_sign)
    );

    // -------------------------------------------------------------------------
    // Output bits
    // -------------------------------------------------------------------------
    logic [31:0] outputs;
    logic [31:0] unknown = '0;
    int          points  = 0;

    assign outputs = {trim, trim_half, s_hold, cmp_clk, trim_done, trim_sat, a_bit, a_sign, b_bit, b_sign};

    task automatic sample;
        for (int b = 0; b < $bits(outputs); b++)
            if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1)
                unknown[b] = 1'b1;
        points++;
    endtask

    // Each clock edge after reset checked
    always @(posedge clk_t or negedge clk_t or posedge clk_d or negedge clk_d)
        #1 if (rst_n === 1'b1) sample;

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    // RST_N falls from x, as at power-up. The registers reset on its
    // falling edge, and a level held low from time 0 gives them none.
    initial begin
        #10 rst_n = 0;
        #990 rst_n = 1;
        #1 sample;

        // Inputs idle
        fork
            repeat (CLK_T_EDGES) #250 clk_t = ~clk_t;
            repeat (CLK_D_EDGES) #4.609 clk_d = ~clk_d;
        join
        #2;

        if (unknown != '0)
            $display("UNKNOWN %b (TRIM[4:0] TRIM_HALF S_HOLD CMP_CLK TRIM_DONE TRIM_SAT A_BIT[9:0] A_SIGN B_BIT[9:0] B_SIGN)",
                     unknown);
        $display("checked %0d bits at %0d points", $bits(outputs), points);
        $display("unknown %0d", $countones(unknown));
        $finish;
    end

endmodule

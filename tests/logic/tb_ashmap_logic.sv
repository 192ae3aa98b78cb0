// =============================================================================
// tb_ashmap_logic.sv  Self-checking bench of the trim search and decoders
// =============================================================================

`timescale 1ns / 1ps

module tb_ashmap_logic;

    logic       clk_d = 0, clk_t = 0, rst_n = 0, range_sel = 0, trim_start = 0;
    logic [6:0] word_a = 0, word_b = 0;
    logic [4:0] trim;
    logic       trim_half, s_hold, cmp_clk, trim_done, trim_sat, a_sign, b_sign;
    logic [9:0] a_bit, b_bit;
    logic       cmp_out;

    int passed = 0, failed = 0;

    // Comparator model: the replica grows with the code plus the half LSB;
    // target in half LSB steps, negative for a missing reference
    int target_low = 0, target_high = 0;
    int target;
    assign target = range_sel ? target_high : target_low;
    always_ff @(posedge cmp_clk)
        cmp_out <= (2 * int'(trim) + int'(trim_half)) < target;

    ashmap_logic dut (
        .CLK_D(clk_d), .CLK_T(clk_t), .RST_N(rst_n), .RANGE(range_sel),
        .TRIM_START(trim_start), .CMP_OUT(cmp_out), .WORD_A(word_a), .WORD_B(word_b),
        .TRIM(trim), .TRIM_HALF(trim_half), .S_HOLD(s_hold), .CMP_CLK(cmp_clk),
        .TRIM_DONE(trim_done), .TRIM_SAT(trim_sat),
        .A_BIT(a_bit), .A_SIGN(a_sign), .B_BIT(b_bit), .B_SIGN(b_sign)
    );

    always #250 clk_t = ~clk_t;
    always #4.609 clk_d = ~clk_d;

    task automatic check(input bit condition, input string what);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL %0t ns: %s", $time, what);
        end
    endtask

    task automatic search(input bit high, output logic [4:0] code, output logic sat);
        range_sel = high;
        @(negedge clk_t) trim_start = 1;
        @(negedge clk_t) trim_start = 0;
        wait (trim_done === 1'b0);
        fork
            begin
                // S_HOLD must be low only while the strobe comes, and the half LSB off
                while (trim_done !== 1'b1) begin
                    @(posedge clk_t);
                    #1;
                    if (cmp_clk && s_hold) begin
                        failed++;
                        $display("FAIL %0t ns: strobe while S is held", $time);
                    end
                end
            end
        join
        code = trim;
        sat = trim_sat;
    endtask

    // Expected end code: the largest code whose replica stays below the target
    function automatic int expected(input int half_steps);
        int best = 0;
        for (int c = 0; c < 32; c++)
            if (2 * c < half_steps) best = c;
        return best;
    endfunction

    logic [4:0] code;
    logic       sat;

    initial begin
        #1000 rst_n = 1;

        // Reset state
        check(trim === 5'd12 && trim_half === 1'b1 && s_hold === 1'b1 && cmp_clk === 1'b0
              && trim_done === 1'b0 && trim_sat === 1'b0, "reset state");

        // Every target inside the span, low range
        for (int t = 1; t < 64; t += 3) begin
            target_low = t;
            search(0, code, sat);
            check(code == expected(t), $sformatf("target %0d half steps: code %0d, expected %0d", t, code, expected(t)));
            check(sat == 0, $sformatf("target %0d inside the span: saturation flag %0d", t, sat));
            check(trim_half === 1'b1, "half LSB back on after the search");
        end

        // Codes kept apart by range, and a range change needs no search
        target_low = 21;
        search(0, code, sat);
        target_high = 45;
        search(1, code, sat);
        check(code == expected(45), "high-range code");
        range_sel = 0;
        repeat (2) @(posedge clk_t);
        #1 check(trim == expected(21), "low-range code kept after the high-range search");
        range_sel = 1;
        repeat (2) @(posedge clk_t);
        #1 check(trim == expected(45), "high-range code selected again");

        // A right answer of 0 or 31 raises no flag
        target_low = 1;
        search(0, code, sat);
        check(code == 0 && sat == 0, "code 0 as the right answer");
        target_low = 63;
        search(0, code, sat);
        check(code == 31 && sat == 0, "code 31 as the right answer");

        // Out of span and missing reference
        target_low = 70;
        search(0, code, sat);
        check(code == 31 && sat == 1, "target above the span");
        target_low = -1;
        search(0, code, sat);
        check(code == 0 && sat == 1, "missing reference");

        // Decoder: every magnitude and sign
        for (int sign = 0; sign < 2; sign++)
            for (int magnitude = 0; magnitude < 64; magnitude++) begin
                @(negedge clk_d);
                word_a = {sign[0], magnitude[5:0]};
                word_b = {~sign[0], 6'(63 - magnitude)};
                @(posedge clk_d);
                #1 check(a_bit === dut.decoder_a.bits, "bits hold until the falling edge");
                @(negedge clk_d);
                #1;
                check($countones(a_bit[9:3]) == magnitude / 8 && a_bit[2:0] == magnitude % 8
                      && a_sign == sign[0], $sformatf("word A %0d sign %0d", magnitude, sign));
                check(8 * $countones(b_bit[9:3]) + b_bit[2:0] == 63 - magnitude && b_sign == !sign[0],
                      $sformatf("word B %0d", 63 - magnitude));
                check(a_bit[9:3] == (7'b1111111 >> (7 - magnitude / 8)), "thermometer order");
            end

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule

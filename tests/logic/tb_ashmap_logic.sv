// =============================================================================
// tb_ashmap_logic.sv  Self-checking bench of the trim search and decoders
// =============================================================================

`timescale 1ns / 1ps

module tb_ashmap_logic;

    localparam int TRIAL_EDGES   = 4;
    localparam int SEARCH_EDGES  = 6 * TRIAL_EDGES;
    localparam int SEARCH_CHECKS = 6;
    localparam int STROBE_CHECKS = 4;
    localparam int MAX_EDGES     = 8192;

    logic       clk_d = 0, clk_t = 0, rst_n = 0, range_sel = 0, trim_start = 0;
    logic [6:0] word_a = 0, word_b = 0;
    logic [4:0] trim;
    logic       trim_half, s_hold, cmp_clk, trim_done, trim_sat, a_sign, b_sign;
    logic [9:0] a_bit, b_bit;
    logic       cmp_out = 0;

    int passed = 0, failed = 0, planned = 0;

    // -------------------------------------------------------------------------
    // Comparator model
    // -------------------------------------------------------------------------
    // The replica grows with the code plus the half LSB. Targets are in half
    // LSB steps, and a negative target stands for a missing reference.
    int target_low = 0, target_high = 0;
    int target;
    assign target = range_sel ? target_high : target_low;
    always @(posedge cmp_clk)
        cmp_out <= (2 * int'(trim) + int'(trim_half)) < target;

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------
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

    // -------------------------------------------------------------------------
    // Reference answers
    // -------------------------------------------------------------------------
    // End code: the largest code whose replica stays below the target
    function automatic int expected_code(input int half_steps);
        int best = 0;
        for (int c = 0; c < 32; c++)
            if (2 * c < half_steps) best = c;
        return best;
    endfunction

    // The target lies below code 0 or at least half an LSB above code 31
    function automatic bit expected_sat(input int half_steps);
        return half_steps <= 0 || half_steps > 63;
    endfunction

    // Number of TRIM changes in a search that starts from the shown code
    function automatic int code_changes(input int half_steps, input int shown);
        int code = 16, changes = 0, previous = shown;
        for (int b = 4; b >= 0; b--) begin
            changes += (code != previous);
            previous = code;
            if (2 * code >= half_steps) code &= ~(1 << b);
            if (b > 0) code |= 1 << (b - 1);
        end
        changes += (code != previous);
        return changes;
    endfunction

    // -------------------------------------------------------------------------
    // Trial timing monitor
    // -------------------------------------------------------------------------
    // Values before each CLK_T edge (the DUT's registers update after the
    // monitor reads them) and TRIM just after it.
    logic       hold_before [MAX_EDGES];
    logic [4:0] trim_after  [MAX_EDGES];
    bit         changed     [MAX_EDGES];
    int         edge_count = 0, start_edge = -1, done_edge = -1, apply_edge = -1, strobes = 0;
    bit         in_search = 0;

    int         n, first;
    bit         searching, starting, held, strobe_was, done_was, steady;
    logic [4:0] trim_was;

    always @(posedge clk_t) begin
        n          = ++edge_count;
        searching  = in_search;
        starting   = trim_start === 1'b1;
        held       = s_hold === 1'b1;
        strobe_was = cmp_clk === 1'b1;
        done_was   = trim_done === 1'b1;
        trim_was   = trim;

        hold_before[n] = held;

        // S held on both edges after a code change
        if (n >= 2 && changed[n - 2])
            check(hold_before[n - 1] && held,
                  $sformatf("S_HOLD released within two CLK_T edges of the code change at edge %0d", n - 2));

        if (searching && starting) begin
            start_edge = n;
            apply_edge = n;
            strobes    = 0;
            done_edge  = -1;
        end

        #1;
        trim_after[n] = trim;
        changed[n]    = searching && trim !== trim_was;

        if (searching && !done_was && trim_done === 1'b1)
            done_edge = n;

        // Every strobe closes a trial of four edges
        if (searching && !strobe_was && cmp_clk === 1'b1) begin
            first  = apply_edge;
            steady = first >= 0 && n - first == 3;
            if (steady)
                for (int k = first; k <= n; k++)
                    steady &= trim_after[k] === trim_after[first];
            check(n - first == 3, $sformatf("trial %0d strobed %0d edges after its code, not 3", strobes, n - first));
            check(steady && hold_before[first + 1] && hold_before[first + 2],
                  $sformatf("trial %0d: code not held steady with S held on two edges", strobes));
            check(!held && s_hold === 1'b0, $sformatf("trial %0d strobed with S held", strobes));
            // The end check at code 31 is the one strobe with the half LSB on
            if (strobes == 5)
                check(trim_half === (trim == 5'd31),
                      $sformatf("end check at code %0d with TRIM_HALF %b", trim, trim_half));
            else
                check(trim_half === 1'b0, $sformatf("trial %0d strobed with TRIM_HALF high", strobes));
            strobes++;
            apply_edge = n + 1;
        end
    end

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------
    int shown [2] = '{12, 12};

    function automatic int plan_search(input bit high, input int half_steps);
        int checks = SEARCH_CHECKS + 6 * STROBE_CHECKS + code_changes(half_steps, shown[high]);
        shown[high] = expected_code(half_steps);
        return checks;
    endfunction

    task automatic search(input bit high, input int half_steps);
        int  want_code = expected_code(half_steps);
        bit  want_sat  = expected_sat(half_steps);
        int  waited    = 0;
        if (high) target_high = half_steps;
        else      target_low  = half_steps;
        range_sel = high;
        repeat (2) @(negedge clk_t);

        in_search  = 1;
        trim_start = 1;
        @(negedge clk_t) trim_start = 0;
        check(trim_done === 1'b0 && trim_sat === 1'b0, "TRIM_DONE or TRIM_SAT high once the search starts");
        while (trim_done !== 1'b1 && waited < 2 * SEARCH_EDGES) begin
            @(posedge clk_t);
            #2 waited++;
        end
        in_search = 0;

        check(done_edge - start_edge == SEARCH_EDGES,
              $sformatf("search took %0d CLK_T cycles, not %0d", done_edge - start_edge, SEARCH_EDGES));
        check(strobes == 6, $sformatf("%0d strobes in the search", strobes));
        check(trim == want_code, $sformatf("range %0d, target %0d half steps: code %0d, expected %0d",
                                           high, half_steps, trim, want_code));
        check(trim_sat === want_sat, $sformatf("range %0d, target %0d half steps, code %0d: TRIM_SAT %b",
                                               high, half_steps, trim, trim_sat));
        check(trim_half === 1'b1, "TRIM_HALF off after the search");
    endtask

    // Range change while idle, then the shown code and flags
    task automatic select(input bit high);
        range_sel = high;
        repeat (2) @(negedge clk_t);
    endtask

    // -------------------------------------------------------------------------
    // Decoder reference
    // -------------------------------------------------------------------------
    function automatic logic [9:0] decoded(input int magnitude);
        return {7'b1111111 >> (7 - magnitude / 8), 3'(magnitude % 8)};
    endfunction

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    logic [9:0] a_kept, b_kept;
    logic       a_sign_kept, b_sign_kept;

    localparam int SWEEP_LOW  = -2;
    localparam int SWEEP_HIGH = 66;
    localparam int RANGE_CHECKS = 4 + 3 + 1 + 2 + 2 + 2;

    initial begin
        // Plan
        planned = 3;
        for (int high = 0; high < 2; high++)
            for (int t = SWEEP_LOW; t <= SWEEP_HIGH; t++)
                planned += plan_search(high, t);
        shown = '{12, 12};
        planned += plan_search(0, 43) + plan_search(1, 45) + plan_search(1, 70) + RANGE_CHECKS;
        planned += 4 * 128;
        shown = '{12, 12};
        $display("planned %0d", planned);

        // Reset state
        #1000 rst_n = 1;
        repeat (2) @(negedge clk_t);
        check(trim === 5'd12 && trim_half === 1'b0 && s_hold === 1'b1 && cmp_clk === 1'b0
              && trim_done === 1'b0 && trim_sat === 1'b0, "reset state, low range");
        select(1);
        check(trim === 5'd12 && trim_half === 1'b0 && trim_done === 1'b0 && trim_sat === 1'b0,
              "reset state, high range");
        check(a_bit === '0 && b_bit === '0 && a_sign === 1'b0 && b_sign === 1'b0, "decoder reset state");

        // Every target across the span and past both ends, both ranges
        for (int high = 0; high < 2; high++)
            for (int t = SWEEP_LOW; t <= SWEEP_HIGH; t++)
                search(high, t);

        // Done and saturation flags kept by range
        @(negedge clk_t) rst_n = 0;
        @(negedge clk_t) rst_n = 1;
        shown = '{12, 12};
        search(0, 43);
        select(1);
        check(trim_done === 1'b0, "TRIM_DONE high for the unsearched high range");
        check(trim_half === 1'b0, "TRIM_HALF on the unsearched high range");
        check(trim === 5'd12, $sformatf("high range shows code %0d before its search", trim));
        check(trim_sat === 1'b0, "TRIM_SAT high for the unsearched high range");
        select(0);
        check(trim_done === 1'b1, "TRIM_DONE low for the searched low range");
        check(trim_half === 1'b1, "TRIM_HALF off for the searched low range");
        check(trim == expected_code(43), "low-range code lost on the range change");
        search(1, 45);
        check(trim_done === 1'b1, "TRIM_DONE low after the high-range search");
        select(0);
        check(trim_done === 1'b1 && trim_half === 1'b1, "low range no longer done after the high-range search");
        check(trim == expected_code(43), "low-range code lost in the high-range search");
        search(1, 70);
        select(0);
        check(trim_sat === 1'b0, "high range's TRIM_SAT shown in the low range");
        check(trim_done === 1'b1 && trim == expected_code(43), "low range disturbed by the high-range search");
        select(1);
        check(trim_sat === 1'b1, "high range's TRIM_SAT lost on the range change");
        check(trim_done === 1'b1 && trim == 5'd31, "high range's code or flag lost on the range change");

        // Decoder: a new word every CLK_D period. The bits hold through the
        // rising edge, then take the new word on the falling edge.
        @(negedge clk_d);
        #1;
        for (int sign = 0; sign < 2; sign++)
            for (int magnitude = 0; magnitude < 64; magnitude++) begin
                word_a = {sign[0], 6'(magnitude)};
                word_b = {~sign[0], 6'(63 - magnitude)};
                #2.5;
                a_kept      = a_bit;
                a_sign_kept = a_sign;
                b_kept      = b_bit;
                b_sign_kept = b_sign;

                @(posedge clk_d);
                #1;
                check(a_bit === a_kept && a_sign === a_sign_kept,
                      $sformatf("word A bits moved on the rising edge of CLK_D (magnitude %0d)", magnitude));
                check(b_bit === b_kept && b_sign === b_sign_kept,
                      $sformatf("word B bits moved on the rising edge of CLK_D (magnitude %0d)", 63 - magnitude));

                @(negedge clk_d);
                #1;
                check(a_bit === decoded(magnitude) && a_sign === sign[0],
                      $sformatf("word A %0d sign %0d: bits %b sign %b", magnitude, sign, a_bit, a_sign));
                check(b_bit === decoded(63 - magnitude) && b_sign === !sign[0],
                      $sformatf("word B %0d sign %0d: bits %b sign %b", 63 - magnitude, !sign[0], b_bit, b_sign));
            end

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule

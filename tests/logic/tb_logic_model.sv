// =============================================================================
// tb_logic_model.sv  Trim search against the replica and comparator models
// =============================================================================

`timescale 1ns / 1ps

module tb_logic_model;

    // -------------------------------------------------------------------------
    // Targets
    // -------------------------------------------------------------------------
    localparam real IREF_NOMINAL = 64.5e-6;
    localparam real UNIT_LOW     = 1.0e-3 / 62.0;
    localparam real UNIT_HIGH    = 4.0e-3 / 62.0;
    localparam real OFFSET_LOW   = 0.005 * UNIT_LOW;
    localparam real OFFSET_HIGH  = 0.005 * UNIT_HIGH;
    localparam real SPEC_LIMIT   = 0.03;
    localparam real ROUNDING     = 1.0e-9;

    // -------------------------------------------------------------------------
    // IREF points
    // -------------------------------------------------------------------------
    // The sweep runs in whole percent of nominal. At +30% the replica at
    // code 0 is only 0.01 LSB below IREF_EXT, less than the comparator's
    // offset, so the sweep stops at +29% and the points at both ends of the
    // span are set by code instead.
    localparam int SWEEP_FROM   = -27;
    localparam int SWEEP_TO     = 29;
    localparam int SWEEP_POINTS = SWEEP_TO - SWEEP_FROM + 1;

    localparam int BEYOND_ZERO  = SWEEP_POINTS;
    localparam int INSIDE_ZERO  = SWEEP_POINTS + 1;
    localparam int INSIDE_TOP   = SWEEP_POINTS + 2;
    localparam int BEYOND_TOP   = SWEEP_POINTS + 3;
    localparam int FAR_LOW      = SWEEP_POINTS + 4;
    localparam int FAR_HIGH     = SWEEP_POINTS + 5;
    localparam int POINTS       = SWEEP_POINTS + 6;
    localparam int EDGE_POINTS  = 4;

    localparam int NOMINAL      = -SWEEP_FROM;
    localparam int PLUS_TEN     = NOMINAL + 10;
    localparam int MINUS_TWENTY = NOMINAL - 20;

    // IREF at which the replica at fractional code x carries IREF_EXT
    function automatic real at_code(input real x);
        return 52.0 * UNIT_HIGH / (40.0 + x);
    endfunction

    // Icarus returns NaN from a case statement in a constant function, so
    // the points are chosen with if and else.
    function automatic real iref_of(input int point);
        if (point < SWEEP_POINTS)      return IREF_NOMINAL * (1.0 + (SWEEP_FROM + point) / 100.0);
        else if (point == BEYOND_ZERO) return at_code(-0.25);
        else if (point == INSIDE_ZERO) return at_code(0.25);
        else if (point == INSIDE_TOP)  return at_code(31.25);
        else if (point == BEYOND_TOP)  return at_code(31.75);
        else if (point == FAR_LOW)     return 0.65 * IREF_NOMINAL;
        else                           return 1.40 * IREF_NOMINAL;
    endfunction

    function automatic bit outside(input int point);
        return point == BEYOND_ZERO || point == BEYOND_TOP || point == FAR_LOW || point == FAR_HIGH;
    endfunction

    // End code of a search whose target lies outside the span
    function automatic int end_code(input int point);
        return (point == BEYOND_TOP || point == FAR_LOW) ? 31 : 0;
    endfunction

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------
    logic       clk_d = 0, clk_t = 0, rst_n = 0, range_sel = 0, trim_start = 0;
    logic [6:0] word_a = 0, word_b = 0;
    logic [4:0] trim;
    logic       trim_half, s_hold, cmp_clk, trim_done, trim_sat, a_sign, b_sign;
    logic [9:0] a_bit, b_bit;
    logic       cmp_out;

    ashmap_logic dut (
        .CLK_D(clk_d), .CLK_T(clk_t), .RST_N(rst_n), .RANGE(range_sel),
        .TRIM_START(trim_start), .CMP_OUT(cmp_out), .WORD_A(word_a), .WORD_B(word_b),
        .TRIM(trim), .TRIM_HALF(trim_half), .S_HOLD(s_hold), .CMP_CLK(cmp_clk),
        .TRIM_DONE(trim_done), .TRIM_SAT(trim_sat),
        .A_BIT(a_bit), .A_SIGN(a_sign), .B_BIT(b_bit), .B_SIGN(b_sign)
    );

    always #250 clk_t = ~clk_t;
    always #4.609 clk_d = ~clk_d;

    // -------------------------------------------------------------------------
    // Replica, one model for each IREF point
    // -------------------------------------------------------------------------
    int  point = NOMINAL;
    real unit, i_replica, i_ext;

    for (genvar k = 0; k < POINTS; k++) begin : at_point
        real unit_here, replica_here;

        ashmap_replica #(.IREF(iref_of(k))) replica (
            .trim(trim), .trim_half(trim_half), .range_sel(range_sel),
            .unit(unit_here), .replica(replica_here)
        );

        always @* if (point == k) begin
            unit      = unit_here;
            i_replica = replica_here;
        end
    end

    assign i_ext = 8.0 * (range_sel ? UNIT_HIGH : UNIT_LOW);

    // -------------------------------------------------------------------------
    // Comparator, with its offset budget of either sign
    // -------------------------------------------------------------------------
    int   offset_sign = 0;
    logic cmp_zero, cmp_low_up, cmp_low_down, cmp_high_up, cmp_high_down;

    ashmap_cmp_model #(.OFFSET(0.0))          cmp_at_zero      (.cmp_clk, .s_hold, .i_ext, .i_replica, .cmp_out(cmp_zero));
    ashmap_cmp_model #(.OFFSET(OFFSET_LOW))   cmp_at_low_up    (.cmp_clk, .s_hold, .i_ext, .i_replica, .cmp_out(cmp_low_up));
    ashmap_cmp_model #(.OFFSET(-OFFSET_LOW))  cmp_at_low_down  (.cmp_clk, .s_hold, .i_ext, .i_replica, .cmp_out(cmp_low_down));
    ashmap_cmp_model #(.OFFSET(OFFSET_HIGH))  cmp_at_high_up   (.cmp_clk, .s_hold, .i_ext, .i_replica, .cmp_out(cmp_high_up));
    ashmap_cmp_model #(.OFFSET(-OFFSET_HIGH)) cmp_at_high_down (.cmp_clk, .s_hold, .i_ext, .i_replica, .cmp_out(cmp_high_down));

    assign cmp_out = offset_sign == 0 ? cmp_zero
                   : offset_sign > 0  ? (range_sel ? cmp_high_up : cmp_low_up)
                   :                    (range_sel ? cmp_high_down : cmp_low_down);

    function automatic real offset_now();
        return offset_sign * (range_sel ? OFFSET_HIGH : OFFSET_LOW);
    endfunction

    // -------------------------------------------------------------------------
    // Array model behind the decoders
    // -------------------------------------------------------------------------
    // With the LO held high and one ampere a unit, each word's differential
    // current is its signed value once its cells have taken the bits.
    real current_a, current_b;

    ashmap_word #(.WORD(0), .IU(1.0), .DATA1(0.1), .DATA2(0.2))
        cells_a (.data_clk(clk_d), .lo(1'b1), .bits(a_bit), .sign(a_sign), .current(current_a));
    ashmap_word #(.WORD(1), .IU(1.0), .DATA1(0.1), .DATA2(0.2))
        cells_b (.data_clk(clk_d), .lo(1'b1), .bits(b_bit), .sign(b_sign), .current(current_b));

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    int passed = 0, failed = 0, planned = 0;

    task automatic check(input bit condition, input string what);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL %.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic string where(input int at, input bit high, input int sign);
        return $sformatf("IREF %.2f uA, range %0d, offset sign %0d", 1.0e6 * iref_of(at), high, sign);
    endfunction

    // -------------------------------------------------------------------------
    // Strobe monitor
    // -------------------------------------------------------------------------
    // Five trials with the half LSB off, then the end check, which carries
    // it at code 31 alone.
    localparam int TRIALS  = 5;
    localparam int STROBES = TRIALS + 1;

    bit in_search = 0;
    int strobes   = 0;

    always @(posedge cmp_clk) if (in_search) begin
        if (strobes < TRIALS)
            check(trim_half === 1'b0,
                  $sformatf("%s: trial %0d at code %0d strobed with TRIM_HALF high",
                            where(point, range_sel, offset_sign), strobes, trim));
        else
            check(trim_half === (trim == 5'd31),
                  $sformatf("%s: end check at code %0d with TRIM_HALF %b",
                            where(point, range_sel, offset_sign), trim, trim_half));
        strobes++;
    end

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------
    localparam int SEARCH_CYCLES = 4 * STROBES;
    localparam int SEARCH_CHECKS = STROBES + 5;

    task automatic search(input int at, input bit high, input int sign);
        int  waited = 0;
        real target, lsb, bound, full_scale, error;

        point       = at;
        range_sel   = high;
        offset_sign = sign;
        repeat (2) @(negedge clk_t);

        strobes    = 0;
        in_search  = 1;
        trim_start = 1;
        @(negedge clk_t) trim_start = 0;
        while (trim_done !== 1'b1 && waited < 2 * SEARCH_CYCLES) begin
            @(negedge clk_t);
            waited++;
        end
        in_search = 0;

        check(trim_done === 1'b1, $sformatf("%s: no TRIM_DONE", where(at, high, sign)));
        check(strobes == STROBES, $sformatf("%s: %0d strobes", where(at, high, sign), strobes));
        check(trim_half === 1'b1, $sformatf("%s: TRIM_HALF off after the search", where(at, high, sign)));
        check(trim_sat === outside(at), $sformatf("%s: code %0d with TRIM_SAT %b", where(at, high, sign), trim, trim_sat));

        // Half an LSB, plus the offset referred from 8 units to 62
        if (outside(at))
            check(trim == end_code(at), $sformatf("%s: code %0d outside the span", where(at, high, sign), trim));
        else begin
            target     = 62.0 * (high ? UNIT_HIGH : UNIT_LOW);
            lsb        = 62.0 * iref_of(at) / 52.0 * (high ? 1.0 : 0.25);
            bound      = (0.5 * lsb + 62.0 / 8.0 * (offset_now() < 0 ? -offset_now() : offset_now())) * (1.0 + ROUNDING);
            full_scale = 62.0 * unit;
            error      = full_scale > target ? full_scale - target : target - full_scale;
            check(error <= bound && error <= SPEC_LIMIT * target,
                  $sformatf("%s: code %0d gives a full scale %.3f%% from target, bound %.3f%%",
                            where(at, high, sign), trim, 100.0 * (full_scale / target - 1.0), 100.0 * bound / target));
        end
    endtask

    task automatic select(input bit high);
        range_sel = high;
        repeat (2) @(negedge clk_t);
    endtask

    // -------------------------------------------------------------------------
    // Check groups
    // -------------------------------------------------------------------------
    localparam int SPAN_SEARCHES = 2 * 3 * SWEEP_POINTS;
    localparam int ENDS_SEARCHES = 2 * 3 * EDGE_POINTS + 2 * 2;
    localparam int RANGE_CHECKS  = 3 * SEARCH_CHECKS + 4 + 3 + 1 + 2;
    localparam int HELD_CHECKS   = 1;

    // IREF across the span, both ranges, offset of either sign
    task automatic check_span;
        for (int high = 0; high < 2; high++)
            for (int sign = -1; sign <= 1; sign++)
                for (int at = 0; at < SWEEP_POINTS; at++)
                    search(at, high, sign);
    endtask

    // A quarter LSB either side of both ends, then far outside
    task automatic check_span_ends;
        for (int high = 0; high < 2; high++) begin
            for (int sign = -1; sign <= 1; sign++)
                for (int at = BEYOND_ZERO; at < BEYOND_ZERO + EDGE_POINTS; at++)
                    search(at, high, sign);
            search(FAR_LOW, high, 0);
            search(FAR_HIGH, high, 0);
        end
    endtask

    // Codes and flags kept by range across a range change
    task automatic check_range_change;
        logic [4:0] low_code;

        @(negedge clk_t) rst_n = 0;
        @(negedge clk_t) rst_n = 1;
        search(PLUS_TEN, 0, 0);
        low_code = trim;

        select(1);
        check(trim_done === 1'b0, "TRIM_DONE high for the unsearched high range");
        check(trim_half === 1'b0, "TRIM_HALF high for the unsearched high range");
        check(trim === 5'd12, $sformatf("unsearched high range shows code %0d", trim));
        check(trim_sat === 1'b0, "TRIM_SAT high for the unsearched high range");

        select(0);
        check(trim_done === 1'b1, "TRIM_DONE lost by the searched low range");
        check(trim_half === 1'b1, "TRIM_HALF lost by the searched low range");
        check(trim === low_code, $sformatf("low-range code %0d became %0d on the range change", low_code, trim));

        search(MINUS_TWENTY, 1, 0);
        select(0);
        check(trim_done === 1'b1 && trim_half === 1'b1 && trim === low_code,
              $sformatf("low range shows code %0d, TRIM_DONE %b after the high-range search", trim, trim_done));

        search(FAR_LOW, 1, 0);
        select(0);
        check(trim_sat === 1'b0 && trim === low_code, "high range's TRIM_SAT shown in the low range");
        select(1);
        check(trim_sat === 1'b1 && trim === 5'd31, "high range's TRIM_SAT or code lost on the range change");
    endtask

    // Every word value through the decoders into the array model
    localparam int WORD_CHECKS = 2 * 127;

    function automatic logic [6:0] sign_magnitude(input int value);
        int magnitude = value < 0 ? -value : value;
        return {value < 0 ? 1'b1 : 1'b0, 6'(magnitude)};
    endfunction

    task automatic check_words;
        int other;
        for (int value = -63; value <= 63; value++) begin
            other = ((value + 63) * 29) % 127 - 63;
            @(negedge clk_d);
            word_a = sign_magnitude(value);
            word_b = sign_magnitude(other);
            @(negedge clk_d);
            @(posedge clk_d);
            #1;
            check(current_a == value, $sformatf("word A %0d gives %.3f units", value, current_a));
            check(current_b == other, $sformatf("word B %0d gives %.3f units", other, current_b));
        end
    endtask

    // Comparator strobes that came while S was held
    task automatic check_held_strobes;
        int held = cmp_at_zero.strobes_held + cmp_at_low_up.strobes_held + cmp_at_low_down.strobes_held
                 + cmp_at_high_up.strobes_held + cmp_at_high_down.strobes_held;
        check(held == 0, $sformatf("%0d comparator strobes with S held", held));
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        planned = (SPAN_SEARCHES + ENDS_SEARCHES) * SEARCH_CHECKS + RANGE_CHECKS + HELD_CHECKS + WORD_CHECKS;
        $display("planned %0d", planned);

        #1000 rst_n = 1;
        repeat (2) @(negedge clk_t);

        check_span;
        check_span_ends;
        check_range_change;
        check_held_strobes;
        check_words;

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule

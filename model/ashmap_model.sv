// =============================================================================
// ashmap_model.sv  Array model with its LO, decoders and record
// =============================================================================

`timescale 1ns / 1fs

module ashmap_model #(
    parameter real TLO       = 2.304562,
    parameter real LO_START  = 100.0,
    parameter real IU        = 16.129e-6,
    parameter real SIGMA     = 0.0,
    parameter real A_TAU       = 0.02,
    parameter real A_LEG_SHARE = 0.0,
    parameter real A_TAU_LEG   = 0.1,
    parameter real B_TAU       = 0.02,
    parameter real B_LEG_SHARE = 0.0,
    parameter real B_TAU_LEG   = 0.1,
    parameter real A_RISE    = 0.2,
    parameter real A_FALL    = 0.2,
    parameter real A_DATA1   = 0.3,
    parameter real A_DATA2   = 0.876,
    parameter real B_RISE    = 0.2,
    parameter real B_FALL    = 0.2,
    parameter real B_DATA1   = 0.3,
    parameter real B_DATA2   = 0.876,
    parameter real B_GAIN    = 1.0,
    parameter real R_LOAD    = 0.0,
    parameter real G_OUT     = 0.0,
    parameter real C_OUT     = 0.0
);

    logic       lo_i, lo_q, clk_d, data_clk, sample = 1'b0;
    logic       rst_n = 1'b0;
    logic [6:0] word_a = '0, word_b = '0;
    logic [9:0] a_bit, b_bit;
    logic       a_sign, b_sign;
    real        current_a, current_b, pin_a, pin_b, steered, current;
    logic       summed = 1'b0;

    // -------------------------------------------------------------------------
    // LO, decoders and cells
    // -------------------------------------------------------------------------
    ashmap_lo #(.TLO(TLO), .LO_START(LO_START)) lo (.lo_i(lo_i), .lo_q(lo_q), .clk_d(clk_d), .data_clk(data_clk));

    ashmap_decoder decoder_a (.clk(clk_d), .rst_n(rst_n), .word(word_a), .bits(a_bit), .sign(a_sign));
    ashmap_decoder decoder_b (.clk(clk_d), .rst_n(rst_n), .word(word_b), .bits(b_bit), .sign(b_sign));

    ashmap_word #(.WORD(0), .IU(IU), .SIGMA(SIGMA), .DATA1(A_DATA1), .DATA2(A_DATA2), .RISE(A_RISE),
                  .FALL(A_FALL))
        cells_a (.data_clk(data_clk), .lo(lo_i), .bits(a_bit), .sign(a_sign), .current(current_a));
    ashmap_word #(.WORD(1), .IU(IU), .SIGMA(SIGMA), .GAIN(B_GAIN), .DATA1(B_DATA1), .DATA2(B_DATA2),
                  .RISE(B_RISE), .FALL(B_FALL))
        cells_b (.data_clk(data_clk), .lo(lo_q), .bits(b_bit), .sign(b_sign), .current(current_b));

    // -------------------------------------------------------------------------
    // Response of the array
    // -------------------------------------------------------------------------
    // Each word's steered current reaches the pins through its own edge
    // response, sampled on the rising edge of sample.
    ashmap_response #(.TAU(A_TAU), .LEG_SHARE(A_LEG_SHARE), .TAU_LEG(A_TAU_LEG))
        response_a (.steered(current_a), .sample(sample), .current(pin_a));
    ashmap_response #(.TAU(B_TAU), .LEG_SHARE(B_LEG_SHARE), .TAU_LEG(B_TAU_LEG))
        response_b (.steered(current_b), .sample(sample), .current(pin_b));

    // The pins' load takes the words' sum once both responses are updated
    always @(posedge sample) begin
        #0 steered = pin_a + pin_b;
        summed = ~summed;
    end

    ashmap_load #(.R_LOAD(R_LOAD), .G_OUT(G_OUT), .C_OUT(C_OUT), .TLO(TLO))
        load (.i_array(steered), .update(summed), .i_pin(current));

    // -------------------------------------------------------------------------
    // Words
    // -------------------------------------------------------------------------
    // The file holds the held pair first, then the sequence, one (A, B) pair a
    // line. The sequence starts on the first falling edge of CLK_D after
    // +start_ns= and repeats, as the decoder's inputs change on that edge.
    localparam int MOST = 4096;
    integer pairs [0:MOST-1][0:1];
    integer count = 0, next = 0;
    real    start_ns = 0.0;

    function automatic logic [6:0] sign_magnitude(input integer value);
        integer magnitude;
        magnitude = value < 0 ? -value : value;
        if (magnitude > 63) begin
            $display("ashmap_model: word %0d exceeds the magnitude of 63", value);
            $finish(1);
        end
        return {value < 0 ? 1'b1 : 1'b0, magnitude[5:0]};
    endfunction

    initial begin
        string  path;
        integer file, first, second;
        if (!$value$plusargs("words=%s", path)) begin
            $display("ashmap_model: no +words= file");
            $finish(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ashmap_model: cannot open %s", path);
            $finish(1);
        end
        while ($fscanf(file, "%d %d\n", first, second) == 2) begin
            if (count == MOST) begin
                $display("ashmap_model: %s holds more than %0d pairs", path, MOST);
                $finish(1);
            end
            pairs[count][0] = first;
            pairs[count][1] = second;
            count++;
        end
        $fclose(file);
        if (count < 2) begin
            $display("ashmap_model: %s holds fewer than two pairs", path);
            $finish(1);
        end
        void'($value$plusargs("start_ns=%f", start_ns));
        word_a = sign_magnitude(pairs[0][0]);
        word_b = sign_magnitude(pairs[0][1]);
        next   = 1;
        #1 rst_n = 1'b1;
    end

    always @(negedge clk_d)
        if ($realtime >= start_ns && count > 1) begin
            word_a <= sign_magnitude(pairs[next][0]);
            word_b <= sign_magnitude(pairs[next][1]);
            next   <= next + 1 < count ? next + 1 : 1;
        end

    // -------------------------------------------------------------------------
    // Record
    // -------------------------------------------------------------------------
    // The array's response is evaluated on the rising edge of sample and
    // written half a step later with the time of that edge. With a load, the
    // samples start on the same grid 20 ns before the LO at the latest, while
    // the LO is held, so that the load's state follows the LO from its start.
    real step_ps = 2.0, record_ns = 0.0, stop_ns = 0.0;

    initial begin
        string  path;
        integer file, early;
        if (!$value$plusargs("out=%s", path) || !$value$plusargs("stop_ns=%f", stop_ns)) begin
            $display("ashmap_model: +out= and +stop_ns= are needed");
            $finish(1);
        end
        void'($value$plusargs("step_ps=%f", step_ps));
        void'($value$plusargs("record_ns=%f", record_ns));
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("ashmap_model: cannot write %s", path);
            $finish(1);
        end
        early = 0;
        if (R_LOAD > 0.0 && record_ns > LO_START - 20.0)
            early = $rtoi((record_ns - (LO_START - 20.0)) / (step_ps / 1000.0)) + 1;
        #(record_ns - early * step_ps / 1000.0);
        while ($realtime <= stop_ns) begin
            sample = 1'b1;
            #(step_ps / 2000.0);
            if (early > 0)
                early--;
            else
                $fwrite(file, "%.9e %.9e\n", ($realtime - step_ps / 2000.0) * 1e-9, current);
            sample = 1'b0;
            #(step_ps / 2000.0);
        end
        $fclose(file);
        $finish(0);
    end

endmodule

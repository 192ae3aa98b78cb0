// =============================================================================
// ashmap_response.sv  Edge response of one word's cells at the pins
// =============================================================================

`timescale 1ns / 1fs

// The pin current of a word follows the current that its switches steer
// through a fast pole (the switches and their common source) and, for
// LEG_SHARE of each step, a slow one (the cascode legs' sources slewing):
//
//     i(t) = i0 + d * (1 - (1 - LEG_SHARE) exp(-t/TAU) - LEG_SHARE exp(-t/TAU_LEG))
//
// for a step d of the steered current at t = 0. Every half of the word
// shares both poles, so the word's sum is filtered once. The parameters come
// from the word's own isolated edges in a block deck.
module ashmap_response #(
    parameter real TAU       = 0.02,
    parameter real LEG_SHARE = 0.0,
    parameter real TAU_LEG   = 0.1
) (
    input  real  steered,
    input  logic sample,
    output real  current
);

    real fast = 0.0, slow = 0.0, last = 0.0, target = 0.0;

    function automatic real settle(input real from, input real to, input real elapsed, input real tau);
        return to + (from - to) * $exp(-elapsed / tau);
    endfunction

    always @(steered) begin
        fast   = settle(fast, target, $realtime - last, TAU);
        slow   = settle(slow, target, $realtime - last, TAU_LEG);
        last   = $realtime;
        target = steered;
    end

    always @(posedge sample)
        current = (1.0 - LEG_SHARE) * settle(fast, target, $realtime - last, TAU)
                  + LEG_SHARE * settle(slow, target, $realtime - last, TAU_LEG);

endmodule

// Two-stage Miller OTA
`timescale 1ns / 1fs

// The amplifier's output x moves at wc (S(vx) - G(x)). S is the first stage's
// differential current against input, normalised by its slope at zero, so it
// saturates where the tail current is steered to one side. G is the input that
// holds output x in DC under the real load, so the gain at x is x / G(x). Both
// are tables on uniform grids, measured on the transistors at the corner.
module ota #(
    parameter real WC = 1.0e9,
    parameter int FIRST_POINTS = 2,
    parameter real FIRST_LOW = -1.0,
    parameter real FIRST_HIGH = 1.0,
    parameter real FIRST [FIRST_POINTS] = '{-1.0, 1.0},
    parameter int HOLD_POINTS = 2,
    parameter real HOLD_LOW = -1.0,
    parameter real HOLD_HIGH = 1.0,
    parameter real HOLD [HOLD_POINTS] = '{-1.0e-3, 1.0e-3}
) (
    input real vx,
    input real x,
    output real slope
);

    // first-stage current against input
    function automatic real first_stage(input real v);
        real position;
        int k;
        position = (v - FIRST_LOW) / (FIRST_HIGH - FIRST_LOW) * (FIRST_POINTS - 1);
        k = position < 0 ? 0 : position >= FIRST_POINTS - 1 ? FIRST_POINTS - 2 : int'($floor(position));
        return FIRST[k] + (position - k) * (FIRST[k + 1] - FIRST[k]);
    endfunction

    // input that holds the output, gain x / G(x)
    function automatic real hold(input real v);
        real position;
        int k;
        position = (v - HOLD_LOW) / (HOLD_HIGH - HOLD_LOW) * (HOLD_POINTS - 1);
        k = position < 0 ? 0 : position >= HOLD_POINTS - 1 ? HOLD_POINTS - 2 : int'($floor(position));
        return HOLD[k] + (position - k) * (HOLD[k + 1] - HOLD[k]);
    endfunction

    always_comb slope = WC * (first_stage(vx) - hold(x));

endmodule

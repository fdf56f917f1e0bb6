// Tabulated step response
`timescale 1ns / 1fs

// The output follows the input through the step response TABLE, sampled
// every model step from the input's edge. The last point carries whatever of
// the step is left, so that the DC gain is exactly one. The sum over past
// inputs is taken at each tick and used up to the next, so that a reader on
// the same tick sees the inputs of every earlier tick and the present one.
module response #(
    parameter int POINTS = 2,
    parameter real TABLE [POINTS] = '{0.5, 1.0}
) (
    input logic tick,
    input real u,
    output real y
);

    real weight [POINTS];
    real history [POINTS];
    real past = 0.0;
    real total;
    int newest = 0;
    int index;

    // weights of the present and past inputs
    initial begin
        for (int k = 0; k < POINTS; k++) begin
            history[k] = 0.0;
            weight[k] = k == 0 ? TABLE[0] : k == POINTS - 1 ? 1.0 - TABLE[k - 1] : TABLE[k] - TABLE[k - 1];
        end
    end

    // store the present input in a ring and sum its successors' share
    always @(posedge tick) begin
        newest = newest == 0 ? POINTS - 1 : newest - 1;
        history[newest] = u;
        total = 0.0;
        index = newest;
        for (int k = 1; k < POINTS; k++) begin
            total += weight[k] * history[index];
            index = index == POINTS - 1 ? 0 : index + 1;
        end
        past <= total;
    end

    always_comb y = weight[0] * u + past;

endmodule

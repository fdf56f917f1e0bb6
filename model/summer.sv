// Passive summer
`timescale 1ns / 1fs

// The summing node follows the conductance-weighted mean of x1, x2 and the
// direct-path drive through its measured step response RESPONSE.
module summer #(
    parameter real G_S1 = 1.0e-5,
    parameter real G_S2 = 1.0e-5,
    parameter real G_S0 = 1.0e-5,
    parameter int POINTS = 2,
    parameter real RESPONSE [POINTS] = '{0.5, 1.0}
) (
    input logic tick,
    input real x1,
    input real x2,
    input real vk,
    output real v
);

    real target;

    always_comb target = (G_S1 * x1 + G_S2 * x2 + G_S0 * vk) / (G_S1 + G_S2 + G_S0);

    response #(.POINTS(POINTS), .TABLE(RESPONSE)) node (.tick(tick), .u(target), .y(v));

endmodule

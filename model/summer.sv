// Passive summer
`timescale 1ns / 1fs

// The summing node settles towards the conductance-weighted mean of x1, x2
// and the direct-path drive with the time constant C_SUM / (G_S1 + G_S2 + G_S0).
// Each step is exact for inputs held over the step.
module summer #(
    parameter real STEP = 1.0e-10,
    parameter real G_S1 = 1.0e-5,
    parameter real G_S2 = 1.0e-5,
    parameter real G_S0 = 1.0e-5,
    parameter real C_SUM = 1.0e-14
) (
    input logic tick,
    input real x1,
    input real x2,
    input real vk,
    output real v
);

    localparam real G_TOTAL = G_S1 + G_S2 + G_S0;
    localparam real DECAY = $exp(-STEP * G_TOTAL / C_SUM);

    real target;

    initial v = 0.0;

    always @(posedge tick) begin
        target = (G_S1 * x1 + G_S2 * x2 + G_S0 * vk) / G_TOTAL;
        v <= target + (v - target) * DECAY;
    end

endmodule

// StrongARM comparator with SR latch
`timescale 1ns / 1fs

// The latch takes the sign of v + OFFSET (OFFSET is minus the trip point),
// CLK_TO_SAMPLE after the rising CLK edge, and holds it until the next
// decision. Its output is valid DELAY + TAU ln(1 mV / overdrive) after the
// sample, so a decision still unresolved at the falling edge leaves the
// retimer the old one.
module comparator #(
    parameter real CLK_TO_SAMPLE = 0.1e-9,
    parameter real OFFSET = 0.0,
    parameter real DELAY = 1.0e-9,
    parameter real TAU = 0.1e-9
) (
    input logic clk,
    input real v,
    output logic decision
);

    localparam real NS = 1.0e-9;
    localparam real LEAST_OVERDRIVE = 1.0e-12;
    localparam real LEAST_DELAY = 1.0e-12;

    real sample;
    real overdrive;
    real resolve;

    initial decision = 1'b0;

    always @(posedge clk) begin
        #(CLK_TO_SAMPLE / NS);
        sample = v;

        // regenerate from the overdrive
        overdrive = sample + OFFSET > 0.0 ? sample + OFFSET : -(sample + OFFSET);
        if (overdrive < LEAST_OVERDRIVE) overdrive = LEAST_OVERDRIVE;
        resolve = DELAY + TAU * $ln(1.0e-3 / overdrive);
        if (resolve < LEAST_DELAY) resolve = LEAST_DELAY;
        decision <= #(resolve / NS) sample + OFFSET > 0.0;
    end

endmodule

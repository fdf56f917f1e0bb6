// Falling-edge retimer
`timescale 1ns / 1fs

// The delay from CLK to each DAC edge is carried by the DAC, so Q changes at
// the falling edge itself. DOUT is Q. STARTED rises at the first falling
// edge, before which the flip-flop holds no decision and the DACs stay
// balanced, as the transistors do after the supply ramp.
module retimer (
    input logic clk,
    input logic d,
    output logic q,
    output logic started
);

    initial begin
        q = 1'b0;
        started = 1'b0;
    end

    always @(negedge clk) begin
        q <= d;
        started <= 1'b1;
    end

endmodule

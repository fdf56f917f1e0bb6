// Falling-edge retimer
`timescale 1ns / 1fs

// The delay from CLK to each DAC edge is carried by the DAC, so Q changes at
// the falling edge itself. DOUT is Q.
module retimer (
    input logic clk,
    input logic d,
    output logic q
);

    initial q = 1'b0;

    always @(negedge clk) q <= d;

endmodule

// Resistor DAC drive
`timescale 1ns / 1fs

// The drive is drvp - drvn: D high puts drvp at LOW and drvn at HIGH. Each edge
// is a linear ramp of 10-90% time TRANSITION centred RISE_DELAY (drive rising)
// or FALL_DELAY after the falling CLK edge that moved D. The output is the
// ramp's mean over the coming step, so edge times need not fall on the grid.
// The feedback DAC and the direct-path DAC are both instances of this module.
module dac #(
    parameter real STEP = 1.0e-10,
    parameter real HIGH = 1.4,
    parameter real LOW = 0.4,
    parameter real RISE_DELAY = 0.5e-9,
    parameter real FALL_DELAY = 0.5e-9,
    parameter real TRANSITION = 0.2e-9
) (
    input logic tick,
    input logic d,
    output real drive
);

    localparam real NS = 1.0e-9;
    localparam real WIDTH = TRANSITION / 0.8;

    real from = HIGH - LOW;
    real to = HIGH - LOW;
    real centre = 0.0;
    real now;
    real moved;

    initial drive = HIGH - LOW;

    // area under the unit ramp up to time t
    function automatic real ramp_area(input real t);
        real u;
        u = (t - centre) / WIDTH + 0.5;
        if (u <= 0.0) return 0.0;
        if (u >= 1.0) return WIDTH * (u - 0.5);
        return WIDTH * u * u / 2.0;
    endfunction

    // Read $realtime into a variable before scaling it, because Verilator
    // truncates it to whole time units inside an expression.

    // schedule the edge
    always @(d) begin
        moved = $realtime;
        from = to;
        to = d ? LOW - HIGH : HIGH - LOW;
        centre = moved * NS + (to > from ? RISE_DELAY : FALL_DELAY);
    end

    // average the ramp over the step
    always @(posedge tick) begin
        now = $realtime;
        now = now * NS;
        drive <= from + (to - from) * (ramp_area(now + STEP) - ramp_area(now)) / STEP;
    end

endmodule

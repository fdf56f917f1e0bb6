// Resistor DAC drive
`timescale 1ns / 1fs

// The drive is drvp - drvn: D high puts drvp at LOW and drvn at HIGH. Each side
// moves on its own: an edge is a linear ramp of 10-90% time TRANSITION centred
// the side's rise or fall delay after the falling CLK edge that moved D. A
// differential edge is thus one side rising while the other falls, and the two
// directions differ only where the sides' delays do. Each side's output is its
// ramp's mean over the coming step, so edge times need not fall on the grid.
// Both sides sit midway until STARTED, which leaves the drive at zero. The
// feedback DAC and the direct-path DAC are both instances of this module.
module dac #(
    parameter real STEP = 1.0e-10,
    parameter real HIGH = 1.4,
    parameter real LOW = 0.4,
    parameter real P_RISE_DELAY = 0.5e-9,
    parameter real P_FALL_DELAY = 0.5e-9,
    parameter real N_RISE_DELAY = 0.5e-9,
    parameter real N_FALL_DELAY = 0.5e-9,
    parameter real TRANSITION = 0.2e-9
) (
    input logic tick,
    input logic started,
    input logic d,
    output real drive
);

    localparam real NS = 1.0e-9;
    localparam real WIDTH = TRANSITION / 0.8;
    localparam real MIDDLE = (HIGH + LOW) / 2.0;

    // side 0 is drvp, side 1 is drvn
    real from [2] = '{MIDDLE, MIDDLE};
    real to [2] = '{MIDDLE, MIDDLE};
    real centre [2] = '{0.0, 0.0};
    real side [2] = '{MIDDLE, MIDDLE};
    real now;
    real moved;

    initial drive = 0.0;

    // area under the unit ramp centred at c up to time t
    function automatic real ramp_area(input real t, input real c);
        real u;
        u = (t - c) / WIDTH + 0.5;
        if (u <= 0.0) return 0.0;
        if (u >= 1.0) return WIDTH * (u - 0.5);
        return WIDTH * u * u / 2.0;
    endfunction

    // Read $realtime into a variable before scaling it, because Verilator
    // truncates it to whole time units inside an expression.

    // schedule both sides' edges
    // D and STARTED can change in one time step, so a level already
    // scheduled is not scheduled again.
    always @(d or started) begin
        if (started && to[0] != (d ? LOW : HIGH)) begin
            moved = $realtime;
            moved = moved * NS;
            from = to;
            to[0] = d ? LOW : HIGH;
            to[1] = d ? HIGH : LOW;
            centre[0] = moved + (d ? P_FALL_DELAY : P_RISE_DELAY);
            centre[1] = moved + (d ? N_RISE_DELAY : N_FALL_DELAY);
        end
    end

    // average each side's ramp over the step
    always @(posedge tick) begin
        now = $realtime;
        now = now * NS;
        for (int k = 0; k < 2; k++)
            side[k] = from[k] + (to[k] - from[k])
                * (ramp_area(now + STEP, centre[k]) - ramp_area(now, centre[k])) / STEP;
        drive <= side[0] - side[1];
    end

endmodule

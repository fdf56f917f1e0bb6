// Input-referred thermal noise
`timescale 1ns / 1fs

// White Gaussian noise of one-sided density DENSITY, held for each step, so its
// variance is DENSITY^2 / (2 STEP). The generator is xorshift64* with
// Box-Muller, seeded by SEED or by the plusarg maydel_noise_seed. The plusarg
// maydel_noise_scale scales it, and 0 turns it off.
module thermal_noise #(
    parameter real STEP = 1.0e-10,
    parameter real DENSITY = 100.0e-9,
    parameter longint unsigned SEED = 64'd1
) (
    input logic tick,
    output real v
);

    localparam real SIGMA = DENSITY / $sqrt(2.0 * STEP);
    localparam real TWO_PI = 6.283185307179586;

    longint unsigned state;
    longint unsigned seed;
    real scale = 1.0;
    real first;
    real second;

    initial begin
        v = 0.0;
        state = SEED;
        if ($value$plusargs("maydel_noise_seed=%d", seed)) state = seed;
        if (state == 0) state = 64'd1;
        void'($value$plusargs("maydel_noise_scale=%f", scale));
    end

    // uniform in (0, 1)
    function automatic real uniform();
        state ^= state >> 12;
        state ^= state << 25;
        state ^= state >> 27;
        return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    always @(posedge tick) begin
        first = uniform();
        second = uniform();
        v <= scale * SIGMA * $sqrt(-2.0 * $ln(first)) * $cos(TWO_PI * second);
    end

endmodule

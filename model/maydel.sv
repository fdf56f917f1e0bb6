// Maydel modulator, real-number model
`timescale 1ns / 1fs

// Only the differential signal path is modelled. Supplies, references, VCM and
// IBIAS are taken to be as the block benches ran them, at the corner of the
// package maydel_corner. The model steps its continuous-time blocks every STEP
// on its own tick, and the clocked blocks act on CLK's edges.
module maydel
    import maydel_corner::*;
#(
    parameter real STEP = PERIOD / 256
) (
    input real inp,
    input real inn,
    input logic clk,
    input logic [2:0] trim1,
    input logic [2:0] trim2,
    output logic dout
);

    localparam real NS = 1.0e-9;

    logic tick = 1'b0;
    real noise;
    real vin;
    real x1;
    real x2;
    real sum;
    real vd;
    real vk;
    logic decision;
    logic q;
    logic started;

    // model time step
    // The response tables are on the grid of PERIOD / 256, so the model steps on it too.
    always #(STEP / NS / 2) tick = ~tick;
    initial if (STEP - RESPONSE_STEP > 1.0e-6 * STEP || RESPONSE_STEP - STEP > 1.0e-6 * STEP)
        $fatal(1, "model step %g s is not the tables' %g s", STEP, RESPONSE_STEP);

    // input with its thermal noise
    thermal_noise #(.STEP(STEP), .DENSITY(NOISE_DENSITY)) input_noise (.tick(tick), .v(noise));
    always_comb vin = inp - inn + noise;

    // first integrator, with the feedback DAC and the resonator from x2
    integrator #(
        .STEP(STEP), .RC(RC1), .KEPT_CODE(TRIM1_CODE), .RATIO(TRIM1_RATIO),
        .G_IN(G_IN1), .G_DAC(G_DAC1), .G_RES(G_RES), .G_VG(G_VG1),
        .RESPONSE_POINTS(STRING_POINTS), .IN_RESPONSE(IN_RESPONSE), .DAC_RESPONSE(DAC_RESPONSE),
        .WC(OTA1_WC),
        .FIRST_POINTS(FIRST_POINTS), .FIRST_LOW(FIRST_LOW), .FIRST_HIGH(FIRST_HIGH), .FIRST(OTA1_FIRST),
        .HOLD_POINTS(HOLD_POINTS), .HOLD_LOW(HOLD_LOW), .HOLD_HIGH(HOLD_HIGH), .HOLD(OTA1_HOLD)
    ) integrator1 (
        .tick(tick), .trim(trim1), .vin(vin), .vd(vd), .vr(x2), .x(x1)
    );

    // second integrator
    integrator #(
        .STEP(STEP), .RC(RC2), .KEPT_CODE(TRIM2_CODE), .RATIO(TRIM2_RATIO),
        .G_IN(G_IN2), .G_DAC(0.0), .G_RES(0.0), .G_VG(G_VG2),
        .RESPONSE_POINTS(STRING_POINTS), .IN_RESPONSE(X1_RESPONSE), .DAC_RESPONSE(X1_RESPONSE),
        .WC(OTA2_WC),
        .FIRST_POINTS(FIRST_POINTS), .FIRST_LOW(FIRST_LOW), .FIRST_HIGH(FIRST_HIGH), .FIRST(OTA2_FIRST),
        .HOLD_POINTS(HOLD_POINTS), .HOLD_LOW(HOLD_LOW), .HOLD_HIGH(HOLD_HIGH), .HOLD(OTA2_HOLD)
    ) integrator2 (
        .tick(tick), .trim(trim2), .vin(x1), .vd(0.0), .vr(0.0), .x(x2)
    );

    // summing node
    summer #(
        .G_S1(G_S1), .G_S2(G_S2), .G_S0(G_S0), .POINTS(SUM_POINTS), .RESPONSE(SUM_RESPONSE)
    ) summer (
        .tick(tick), .x1(x1), .x2(x2), .vk(vk), .v(sum)
    );

    // quantizer
    comparator #(
        .CLK_TO_SAMPLE(CLK_TO_SAMPLE), .OFFSET(COMPARATOR_OFFSET),
        .DELAY(COMPARATOR_DELAY), .TAU(COMPARATOR_TAU)
    ) comparator (
        .clk(clk), .v(sum), .decision(decision)
    );

    retimer retimer (.clk(clk), .d(decision), .q(q), .started(started));

    // feedback and direct-path DACs
    dac #(
        .STEP(STEP), .HIGH(DAC_HIGH), .LOW(DAC_LOW),
        .P_RISE_DELAY(DAC_P_RISE_DELAY), .P_FALL_DELAY(DAC_P_FALL_DELAY),
        .N_RISE_DELAY(DAC_N_RISE_DELAY), .N_FALL_DELAY(DAC_N_FALL_DELAY), .TRANSITION(DAC_TRANSITION)
    ) dac (
        .tick(tick), .started(started), .d(q), .drive(vd)
    );

    dac #(
        .STEP(STEP), .HIGH(DAC0_HIGH), .LOW(DAC0_LOW),
        .P_RISE_DELAY(DAC0_P_RISE_DELAY), .P_FALL_DELAY(DAC0_P_FALL_DELAY),
        .N_RISE_DELAY(DAC0_N_RISE_DELAY), .N_FALL_DELAY(DAC0_N_FALL_DELAY), .TRANSITION(DAC0_TRANSITION)
    ) dac_k0 (
        .tick(tick), .started(started), .d(q), .drive(vk)
    );

    always_comb dout = q;

endmodule

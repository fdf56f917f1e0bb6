// Active-RC integrator
`timescale 1ns / 1fs

// Per side of the differential half-circuit, with vx the virtual-ground error:
//   C d(x + vx)/dt = G_IN vin' + G_DAC vd' + G_RES vr - G_VG vx
// where vin' and vd' follow vin and vd through the measured step responses of
// the currents that the input and DAC strings carry into a held virtual
// ground, which their own capacitance delays.
// C follows the trim pins from the capacitance measured at the kept code.
module integrator #(
    parameter real STEP = 1.0e-10,
    parameter real RC = 100.0e-9,
    parameter int KEPT_CODE = 3,
    parameter real RATIO [8] = '{0.79, 0.86, 0.93, 1.0, 1.07, 1.14, 1.21, 1.28},
    parameter real G_IN = 1.0e-5,
    parameter real G_DAC = 0.0,
    parameter real G_RES = 0.0,
    parameter real G_VG = 1.0e-5,
    parameter int RESPONSE_POINTS = 2,
    parameter real IN_RESPONSE [RESPONSE_POINTS] = '{1.0, 1.0},
    parameter real DAC_RESPONSE [RESPONSE_POINTS] = '{1.0, 1.0},
    parameter real WC = 1.0e9,
    parameter int FIRST_POINTS = 2,
    parameter real FIRST_LOW = -1.0,
    parameter real FIRST_HIGH = 1.0,
    parameter real FIRST [FIRST_POINTS] = '{-1.0, 1.0},
    parameter int HOLD_POINTS = 2,
    parameter real HOLD_LOW = -1.0,
    parameter real HOLD_HIGH = 1.0,
    parameter real HOLD [HOLD_POINTS] = '{-1.0e-3, 1.0e-3}
) (
    input logic tick,
    input logic [2:0] trim,
    input real vin,
    input real vd,
    input real vr,
    output real x
);

    real vx = 0.0;
    real slope;
    real capacitance;
    real current;
    real vin_delayed;
    real vd_delayed;

    initial x = 0.0;

    ota #(
        .WC(WC),
        .FIRST_POINTS(FIRST_POINTS), .FIRST_LOW(FIRST_LOW), .FIRST_HIGH(FIRST_HIGH), .FIRST(FIRST),
        .HOLD_POINTS(HOLD_POINTS), .HOLD_LOW(HOLD_LOW), .HOLD_HIGH(HOLD_HIGH), .HOLD(HOLD)
    ) amplifier (
        .vx(vx),
        .x(x),
        .slope(slope)
    );

    // string currents behind their drives
    response #(.POINTS(RESPONSE_POINTS), .TABLE(IN_RESPONSE)) input_string (
        .tick(tick), .u(vin), .y(vin_delayed));
    if (G_DAC != 0.0) begin : feedback
        response #(.POINTS(RESPONSE_POINTS), .TABLE(DAC_RESPONSE)) dac_string (
            .tick(tick), .u(vd), .y(vd_delayed));
    end else begin : no_feedback
        always_comb vd_delayed = 0.0;
    end

    // capacitance at the pins' code
    // RC is the ramp's, in which the virtual-ground error of the amplifier
    // already loses G_VG / WC of capacitance-equivalent charge. That share is
    // taken off here, since the amplifier below loses it again.
    always_comb capacitance = RC * G_IN * RATIO[trim] / RATIO[KEPT_CODE] - G_VG / WC;

    // step the amplifier and the capacitor charge
    always @(posedge tick) begin
        current = G_IN * vin_delayed + G_DAC * vd_delayed + G_RES * vr - G_VG * vx;
        x <= x + slope * STEP;
        vx <= vx + current * STEP / capacitance - slope * STEP;
    end

endmodule

// Sinc3 decimator

`timescale 1ns / 1ps

module sinc3_decimator (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bitstream,
    output logic        [16:0] data,
    output logic               valid
);

  localparam int RATIO = 32;

  // A +-1 input takes two bits in two's complement, and the gain 32^3 adds 15
  localparam int WIDTH = 2 + 3 * $clog2(RATIO);

  logic signed [WIDTH-1:0] sample;
  logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
  logic signed [WIDTH-1:0] delay1, delay2, delay3;
  logic signed [WIDTH-1:0] comb1, comb2, comb3;
  logic [$clog2(RATIO)-1:0] phase;
  logic [1:0] reset_sync;
  logic reset_n;

  // Reset is asserted at once and released two clock edges after rst_n rises,
  // so that every register leaves reset on the same edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // map 1 to +1 and 0 to -1
  assign sample = bitstream ? WIDTH'(1) : WIDTH'(-1);

  // Integrators wrap around on overflow. The combs take the differences
  // modulo 2^WIDTH, which recovers the exact output (Hogenauer).
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
      phase <= '0;
    end else begin
      integrator1 <= integrator1 + sample;
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
      phase <= phase + 1'b1;
    end
  end

  // combs at the output rate
  assign comb1 = integrator3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      data <= '0;
      valid <= 1'b0;
    end else begin
      valid <= &phase;
      if (&phase) begin
        delay1 <= integrator3;
        delay2 <= comb1;
        delay3 <= comb2;
        data <= comb3;
      end
    end
  end

endmodule

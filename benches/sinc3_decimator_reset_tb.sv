// Sinc3 decimator reset test

`timescale 1ns / 1ps

module sinc3_decimator_reset_tb;

  localparam real PERIOD = 31.25;
  localparam real BITSTREAM_DELAY = 16.0;

  // Reset, bitstream and every register start unknown, as at power-up
  logic clk = 1'b0;
  logic rst_n;
  logic bitstream;
  logic signed [16:0] data;
  logic valid;

  sinc3_decimator dut (
      .clk(clk),
      .rst_n(rst_n),
      .bitstream(bitstream),
      .data(data),
      .valid(valid)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Count unknown output bits at every clock edge from the first one in reset.
  // Each edge is read 1 ps late, once the registers have taken it.
  int unknown_outputs = 0;
  int edges = 0;
  int strobes = 0;
  bit checking = 1'b0;

  always @(posedge clk or negedge clk) begin
    if (rst_n === 1'b0) checking = 1'b1;
    if (checking) begin
      #0.001;
      edges++;
      if (clk && valid === 1'b1) strobes++;
      foreach (data[bit_index]) if ($isunknown(data[bit_index])) unknown_outputs++;
      if ($isunknown(valid)) unknown_outputs++;
    end
  end

  int seed = 7;

  task automatic drive_random(int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #(BITSTREAM_DELAY);
      bitstream = $random(seed) & 1;
    end
  endtask

  initial begin
    // run unreset with unknown inputs
    repeat (3) @(posedge clk);
    #10.0;

    // assert reset while the bitstream is still unknown
    rst_n = 1'b0;
    $display("reset asserted at %0.2f ns with the bitstream unknown", $realtime);
    repeat (4) @(posedge clk);
    #(BITSTREAM_DELAY);
    bitstream = 1'b0;
    @(negedge clk);
    #3.0;
    rst_n = 1'b1;
    $display("reset released at %0.2f ns", $realtime);
    drive_random(300);

    // reset again while the bitstream goes unknown, then restart
    @(posedge clk);
    #7.0;
    rst_n = 1'b0;
    bitstream = 1'bx;
    $display("reset asserted at %0.2f ns with the bitstream unknown", $realtime);
    repeat (3) @(posedge clk);
    #(BITSTREAM_DELAY);
    bitstream = 1'b1;
    @(negedge clk);
    #3.0;
    rst_n = 1'b1;
    $display("reset released at %0.2f ns", $realtime);
    drive_random(200);

    // release reset at every 32nd of the period, edges included
    for (int step = 0; step < 32; step++) begin
      @(posedge clk);
      #(PERIOD / 4);
      rst_n = 1'b0;
      repeat (2) @(posedge clk);
      #(step * PERIOD / 32);
      rst_n = 1'b1;
      drive_random(70);
    end
    $display("reset released at 32 phases of the clock");

    $display("checked %0d clock edges, %0d output strobes", edges, strobes);
    if (edges == 0 || strobes == 0) $fatal(1, "the outputs were never checked or never strobed");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

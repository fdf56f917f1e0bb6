// Sinc3 decimator testbench

`timescale 1ns / 1ps

module sinc3_decimator_tb;

  localparam real PERIOD = 31.25;
  localparam real BITSTREAM_DELAY = 16.0;
  localparam int RATIO = 32;
  localparam int TAPS = 3 * (RATIO - 1) + 1;
  localparam int FULL_SCALE = RATIO * RATIO * RATIO;

  // Clock edges from the newest input sample in an output to the edge that
  // presents that output: one for each pipelined integrator after the first,
  // and one for the output register.
  localparam int LATENCY = 3;
  localparam int SYNC_EDGES = 2;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bitstream = 1'b0;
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

  // sinc3 impulse response, the count of ways to split k into three terms of 0 to 31
  int taps[TAPS];

  initial begin
    foreach (taps[k]) taps[k] = 0;
    for (int a = 0; a < RATIO; a++)
      for (int b = 0; b < RATIO; b++)
        for (int c = 0; c < RATIO; c++) taps[a+b+c]++;
  end

  // Reference model
  // Input samples since the last reset release, as +1 and -1
  int history[$];
  bit expect_valid = 1'b0;
  int expected = 0;

  function automatic int convolve(int newest);
    int sum = 0;
    for (int k = 0; k < TAPS; k++)
      if (newest - k >= 0) sum += taps[k] * history[newest-k];
    return sum;
  endfunction

  always @(negedge rst_n) begin
    history.delete();
    expect_valid = 1'b0;
  end

  // The design leaves reset SYNC_EDGES clock edges after rst_n rises
  int released = 0;

  always @(posedge clk) begin
    if (rst_n !== 1'b1) begin
      history.delete();
      expect_valid = 1'b0;
      released = 0;
    end else if (released < SYNC_EDGES) begin
      released++;
    end else begin
      history.push_back(bitstream ? 1 : -1);
      expect_valid = history.size() % RATIO == 0;
      if (expect_valid) expected = convolve(history.size() - 1 - LATENCY);
    end
  end

  // Compare at mid-cycle
  int failures = 0;
  int segment_failures = 0;
  int segment_outputs = 0;
  int checked = 0;
  int last_output = 0;

  always @(negedge clk) begin
    if (valid !== expect_valid) begin
      failures++;
      segment_failures++;
      if (failures <= 10)
        $display("%0.2f ns: %s strobe", $realtime, expect_valid ? "missing" : "extra");
    end else if (expect_valid) begin
      checked++;
      segment_outputs++;
      last_output = data;
      if (data !== 17'(expected)) begin
        failures++;
        segment_failures++;
        if (failures <= 10) $display("%0.2f ns: output %0d, expected %0d", $realtime, data, expected);
      end
    end
  end

  // Stimulus
  typedef enum {
    ONES,
    ZEROS,
    ALTERNATING,
    RANDOM,
    SINE
  } stimulus_t;

  int seed = 20261222;
  real integrator1 = 0.0;
  real integrator2 = 0.0;

  function automatic bit next_bit(stimulus_t kind, int index);
    case (kind)
      ONES: return 1'b1;
      ZEROS: return 1'b0;
      ALTERNATING: return index[0];
      RANDOM: return $random(seed) & 1;
      SINE: begin
        // second-order modulator of a -6 dBFS tone, period 1000 clocks
        real input_level = 0.5 * $sin(2.0 * 3.14159265358979 * index / 1000.0);
        real feedback = integrator2 >= 0.0 ? 1.0 : -1.0;
        integrator1 += input_level - feedback;
        integrator2 += integrator1 - 2.0 * feedback;
        return integrator2 >= 0.0;
      end
    endcase
  endfunction

  task automatic drive(stimulus_t kind, int cycles);
    for (int index = 0; index < cycles; index++) begin
      @(posedge clk);
      #(BITSTREAM_DELAY);
      bitstream = next_bit(kind, index);
    end
  endtask

  task automatic reset(int cycles);
    @(posedge clk);
    #7.0;
    rst_n = 1'b0;
    repeat (cycles) @(posedge clk);
    #(PERIOD / 2 + 3.0);
    rst_n = 1'b1;
  endtask

  task automatic segment(stimulus_t kind, int cycles, bit known = 1'b0, int answer = 0);
    segment_failures = 0;
    segment_outputs = 0;
    reset(3);
    drive(kind, cycles);
    if (known && last_output != answer) begin
      failures++;
      segment_failures++;
      $display("%s: last output %0d, expected %0d", kind.name(), last_output, answer);
    end
    $display("%s: %0d clocks, %0d outputs, %0d failures, last output %0d", kind.name(), cycles,
             segment_outputs, segment_failures, last_output);
  endtask

  initial begin
    segment(ONES, 16 * RATIO, 1'b1, FULL_SCALE);
    segment(ZEROS, 16 * RATIO, 1'b1, -FULL_SCALE);
    segment(ALTERNATING, 16 * RATIO, 1'b1, 0);
    segment(RANDOM, 20000);
    segment(SINE, 4000);

    // reset in the middle of a random stream, away from a strobe
    segment_failures = 0;
    segment_outputs = 0;
    reset(3);
    fork
      drive(RANDOM, 3000);
      begin
        repeat (1013) @(posedge clk);
        #5.0 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(PERIOD / 2 + 3.0) rst_n = 1'b1;
      end
    join
    $display("reset mid-run: %0d outputs, %0d failures", segment_outputs, segment_failures);

    $display("checked %0d outputs", checked);
    if (checked == 0) $fatal(1, "no output was checked");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

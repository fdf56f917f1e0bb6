// Model testbench, tone or DC input
`timescale 1ns / 1fs

module model_tb
    import maydel_corner::*;
;

    localparam real NS = 1.0e-9;
    localparam real FULL_SCALE = 1.0;
    localparam real COMMON_MODE = 0.9;
    localparam real TWO_PI = 6.283185307179586;
    localparam real STEP = PERIOD / 256;

    real amplitude = 0.5;
    real frequency = 100.0e3;
    real offset = 0.0;
    real prefix = 0.0;
    int prefix_cycles = 0;
    real duty = 0.5;
    int cycles = 1024;
    string path = "bits.txt";
    string sums = "";
    string states = "";
    int invert = -1;
    int first_decision = -1;
    logic first_done = 1'b0;

    logic clk = 1'b0;
    real inp = COMMON_MODE;
    real inn = COMMON_MODE;
    real signal;
    real now;
    logic dout;
    int file;
    int sum_file = 0;
    int state_file = 0;
    real x2_area = 0.0;
    int x2_points = 0;
    int count = 0;
    int index = 0;
    logic bit_value;
    real sampled_at;

    maydel #(.STEP(STEP)) dut (
        .inp(inp), .inn(inn), .clk(clk),
        .trim1(3'(TRIM1_CODE)), .trim2(3'(TRIM2_CODE)),
        .dout(dout)
    );

    // read the run's settings
    initial begin
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("prefix=%f", prefix));
        void'($value$plusargs("prefix_cycles=%d", prefix_cycles));
        void'($value$plusargs("duty=%f", duty));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("bits=%s", path));
        void'($value$plusargs("sums=%s", sums));
        void'($value$plusargs("states=%s", states));
        void'($value$plusargs("invert=%d", invert));
        void'($value$plusargs("first_decision=%d", first_decision));
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write %s", path);
        $display("model_tb: %0d cycles, amplitude %g, offset %g of full scale, %g Hz, duty %g",
                 cycles, amplitude, offset, frequency, duty);
        if (sums != "") begin
            sum_file = $fopen(sums, "w");
            if (sum_file == 0) $fatal(1, "cannot write %s", sums);
            $display("model_tb: loop opened at the retimer's input, pattern 1 0 0 1, bit %0d inverted", invert);
        end
        if (states != "") begin
            state_file = $fopen(states, "w");
            if (state_file == 0) $fatal(1, "cannot write %s", states);
        end
        if (prefix_cycles > 0)
            $display("model_tb: offset %g of full scale for the first %0d cycles", prefix, prefix_cycles);
    end

    // drive the input on the model's grid
    // $realtime is read into a variable first, since Verilator truncates it
    // to whole time units inside an expression. A prefix ends half a period
    // after a rising edge, clear of the sampling instant.
    always #(STEP / NS) begin
        now = $realtime;
        signal = FULL_SCALE * (offset + amplitude * $sin(TWO_PI * frequency * now * NS));
        if (prefix_cycles > 0 && now * NS < (prefix_cycles + 0.5) * PERIOD)
            signal = FULL_SCALE * prefix;
        inp = COMMON_MODE + signal / 2.0;
        inn = COMMON_MODE - signal / 2.0;
    end

    // clock, first rising edge after one period
    initial begin
        #(PERIOD / NS);
        forever begin
            clk = 1'b1;
            #(duty * PERIOD / NS);
            clk = 1'b0;
            #((1.0 - duty) * PERIOD / NS);
        end
    end

    // Drive the retimer's input with the pulse pattern, each bit 2 ns after
    // its sampling edge as the transistor bench does, and record the summing
    // node at the model's sampling instant.
    always @(posedge clk) begin
        if (sum_file != 0) begin
            #(CLK_TO_SAMPLE / NS);
            sampled_at = $realtime;
            $fwrite(sum_file, "%.6f %.9e %.9e %.9e\n", sampled_at, dut.sum, dut.x1, dut.x2);
            #(2.0 - CLK_TO_SAMPLE / NS);
            bit_value = index % 4 == 0 || index % 4 == 3;
            if (index == invert) bit_value = ~bit_value;
            force dut.decision = bit_value;
            index += 1;
        end
    end

    // Set the first decision where it is given, as the transistors took it
    // after the supply ramp, and leave the comparator every later one.
    always @(posedge clk) begin
        if (first_decision >= 0 && !first_done) begin
            first_done = 1'b1;
            #(2.0);
            force dut.decision = first_decision != 0;
            @(negedge clk);
            #(1.0);
            release dut.decision;
        end
    end

    // sum x2 on the model's grid
    always @(posedge dut.tick) begin
        if (state_file != 0) begin
            x2_area += dut.x2;
            x2_points += 1;
        end
    end

    // record DOUT where the decimator takes it, and x2's mean over the period before
    always @(posedge clk) begin
        $fwrite(file, "%0d\n", dout);
        if (state_file != 0) begin
            $fwrite(state_file, "%.9e\n", x2_area / (x2_points > 0 ? x2_points : 1));
            x2_area = 0.0;
            x2_points = 0;
        end
        count += 1;
        if (count == cycles) begin
            $fclose(file);
            if (sum_file != 0) $fclose(sum_file);
            if (state_file != 0) $fclose(state_file);
            $finish;
        end
    end

endmodule

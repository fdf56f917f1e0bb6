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
    real duty = 0.5;
    int cycles = 1024;
    string path = "bits.txt";

    logic clk = 1'b0;
    real inp = COMMON_MODE;
    real inn = COMMON_MODE;
    real signal;
    real now;
    logic dout;
    int file;
    int count = 0;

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
        void'($value$plusargs("duty=%f", duty));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("bits=%s", path));
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write %s", path);
        $display("model_tb: %0d cycles, amplitude %g, offset %g of full scale, %g Hz, duty %g",
                 cycles, amplitude, offset, frequency, duty);
    end

    // drive the input on the model's grid
    // $realtime is read into a variable first, since Verilator truncates it
    // to whole time units inside an expression.
    always #(STEP / NS) begin
        now = $realtime;
        signal = FULL_SCALE * (offset + amplitude * $sin(TWO_PI * frequency * now * NS));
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

    // record DOUT where the decimator takes it
    always @(posedge clk) begin
        $fwrite(file, "%0d\n", dout);
        count += 1;
        if (count == cycles) begin
            $fclose(file);
            $finish;
        end
    end

endmodule

// Reset test for the clock generator: no output may be X or Z once rst_n is asserted.
`timescale 1ns / 1ps

module clockgen_reset_tb;

    localparam real PERIOD = 250.0;  // clk4, ns
    localparam int  CYCLES = 3000;

    logic clk4 = 1'b0;
    logic rst_n = 1'bx;
    logic range = 1'bx;
    logic lo0, lo45, lo90, lo135, chop, hold, track1, track2, share, dump;
    logic [9:0] outputs;

    logic [9:0] unknown = '0;  // one flag for each output
    bit         asserted = 1'b0;
    int         seed = 7;
    int         count;

    clockgen dut (.*);

    assign outputs = {lo0, lo45, lo90, lo135, chop, hold, track1, track2, share, dump};

    // CLOCK
    initial forever begin
        #(PERIOD / 2.0);
        clk4 = ~clk4;
    end

    // SAMPLING
    // Samples sit half a nanosecond off the stimulus grid to avoid racing the
    // reset edge.
    initial #0.5 forever begin
        #1.0;
        if (asserted)
            foreach (unknown[i])
                if ($isunknown(outputs[i]))
                    unknown[i] = 1'b1;
    end

    // CYCLE LIMIT
    initial begin
        repeat (2 * CYCLES) @(posedge clk4);
        $fatal(1, "clockgen_reset_tb: cycle limit reached");
    end

    // STIMULUS
    // rst_n and range start unknown, as at power-up. Range then moves at
    // random times, some of them close to a clk4 edge, and reset is pulsed now
    // and then.
    initial begin
        #5.0;
        rst_n = 1'b0;
        asserted = 1'b1;
        #(2.7 * PERIOD);
        range = 1'b0;
        #(1.1 * PERIOD);
        rst_n = 1'b1;

        repeat (CYCLES) begin
            @(posedge clk4);
            #($urandom(seed) % 250);
            if ($urandom(seed) % 40 == 0)
                range = ~range;
            if ($urandom(seed) % 400 == 0) begin
                rst_n = 1'b0;
                #($urandom(seed) % 600);
                rst_n = 1'b1;
            end
        end

        count = 0;
        foreach (unknown[i])
            count += unknown[i];
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule

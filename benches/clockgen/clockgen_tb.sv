// Self-checking testbench for the clock generator.
`timescale 1ns / 1ps

module clockgen_tb;

    logic clk4 = 1'b0;
    logic rst_n = 1'b0;
    logic range = 1'b0;
    logic lo0, lo45, lo90, lo135, chop, hold, track1, track2, share, dump;

    real period = 250.0;  // clk4, ns
    int  failures = 0;

    clockgen dut (.*);

    // CLOCK
    initial forever begin
        #(period / 2.0);
        clk4 = ~clk4;
    end

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f ns (clk4 period %0.1f ns): %s", $realtime, period, message);
        end
    endtask

    function automatic bit near(input real a, input real b);
        return (a - b < 0.01) && (b - a < 0.01);
    endfunction

    // EDGE RECORDS
    real lo0_rise, lo0_fall;
    bit  lo0_seen;
    int  lo0_rises_since_chop;
    bit  chop_seen;

    always @(negedge rst_n) begin
        lo0_seen = 1'b0;
        chop_seen = 1'b0;
        lo0_rises_since_chop = 0;
    end

    // PHASE ORDER AND LAGS
    always @(posedge lo0) if (rst_n) begin
        if (lo0_seen)
            check(near($realtime - lo0_rise, 4.0 * period), "lo0 period is not four clk4 periods");
        lo0_rise = $realtime;
        lo0_seen = 1'b1;
        lo0_rises_since_chop++;
    end

    always @(negedge lo0) if (rst_n) begin
        lo0_fall = $realtime;
        check(near(lo0_fall - lo0_rise, 2.0 * period), "lo0 duty is not 50%");
    end

    always @(posedge lo45) if (rst_n)
        check(lo0_seen && near($realtime - lo0_rise, 0.5 * period), "lo45 does not rise an eighth period after lo0");
    always @(posedge lo90) if (rst_n)
        check(lo0_seen && near($realtime - lo0_rise, 1.0 * period), "lo90 does not rise a quarter period after lo0");
    always @(posedge lo135) if (rst_n)
        check(lo0_seen && near($realtime - lo0_rise, 1.5 * period), "lo135 does not rise three eighths after lo0");
    always @(negedge lo45) if (rst_n)
        check(near($realtime - lo0_fall, 0.5 * period), "lo45 does not fall an eighth period after lo0");
    always @(negedge lo90) if (rst_n)
        check(near($realtime - lo0_fall, 1.0 * period), "lo90 does not fall a quarter period after lo0");
    always @(negedge lo135) if (rst_n)
        check(near($realtime - lo0_fall, 1.5 * period), "lo135 does not fall three eighths after lo0");

    // CHOPPER
    // Each chopper edge must land on a lo0 rising edge with four LO periods
    // since the previous chopper edge. The wait lets the lo0 monitor run first.
    real chop_edge;

    always @(chop) if (rst_n && chop !== 1'bx) begin
        chop_edge = $realtime;
        #0.001;
        check(lo0_seen && near(lo0_rise, chop_edge), "chop edge is not on a lo0 rising edge");
        if (chop_seen)
            check(lo0_rises_since_chop == 4, $sformatf("chop half-period holds %0d LO periods", lo0_rises_since_chop));
        else
            check(lo0_rises_since_chop == 1, "first chop edge is not on the first lo0 edge");
        chop_seen = 1'b1;
        lo0_rises_since_chop = 0;
    end

    // SERVO SAMPLER
    // Every window must sit at its place in the LO period and keep running
    // after hold. The counts are cleared at each reset and read at the
    // release and again after it.
    int track1_count, track2_count, share_count, dump_count;

    always @(negedge rst_n) begin
        track1_count = 0;
        track2_count = 0;
        share_count = 0;
        dump_count = 0;
    end

    always @(posedge track1) if (rst_n) begin
        check(lo0_seen && near($realtime - lo0_rise, 1.5 * period), "track1 does not rise at 135 deg");
        track1_count++;
    end
    always @(negedge track1) if (rst_n)
        check(near($realtime - lo0_rise, 2.0 * period), "track1 does not fall at 180 deg");

    always @(posedge track2) if (rst_n) begin
        check(lo0_seen && near($realtime - lo0_rise, 3.5 * period), "track2 does not rise at 315 deg");
        track2_count++;
    end
    always @(negedge track2) if (rst_n) begin
        #0.001;
        check(near($realtime - 0.001 - lo0_rise, 0.0), "track2 does not fall at 360 deg");
    end

    always @(posedge share) if (rst_n) begin
        #0.001;
        check(lo0_seen && near($realtime - 0.001 - lo0_rise, 0.0), "share does not rise at 0 deg");
        check(!track1 && !track2 && !dump, "share overlaps a track or dump window");
        share_count++;
    end
    always @(negedge share) if (rst_n)
        check(near($realtime - lo0_rise, 0.5 * period), "share does not fall at 45 deg");

    always @(posedge dump) if (rst_n) begin
        #0.001;
        check(lo0_seen && near($realtime - 0.001 - lo0_rise, 0.5 * period), "dump does not rise at 45 deg");
        check(!track1 && !track2 && !share, "dump overlaps a track or share window");
        dump_count++;
    end
    always @(negedge dump) if (rst_n)
        check(near($realtime - lo0_rise, 1.0 * period), "dump does not fall at 90 deg");

    // STEPS
    task automatic check_reset_values();
        check({lo0, lo45, lo90, lo135, chop, hold, track1, track2, share, dump} === 10'b0000010000,
              "outputs are not at their reset values");
    endtask

    // Counts rising clk4 edges until hold reaches the level given.
    task automatic edges_until_hold(input logic level, output int edges);
        edges = 0;
        while (hold !== level && edges < 1000) begin
            @(posedge clk4);
            edges++;
            #0.001;
        end
    endtask

    task automatic run_lo(input int lo_periods);
        repeat (4 * lo_periods) @(posedge clk4);
    endtask

    task automatic change_range(input logic level, input int expected_rise);
        int edges;
        @(negedge clk4);
        #(period / 5.0);
        range = level;
        edges_until_hold(1'b1, edges);
        check(edges == expected_rise, $sformatf("hold rose %0d edges after the range change", edges));
        edges_until_hold(1'b0, edges);
        check(edges == 65, $sformatf("hold after a range change lasted %0d edges", edges));
    endtask

    task automatic run_case(input real clk4_period);
        int edges;
        period = clk4_period;
        rst_n = 1'b0;
        range = 1'b0;
        #(3.3 * period);
        check_reset_values();

        // release between edges
        rst_n = 1'b1;
        edges_until_hold(1'b0, edges);
        check(edges == 65, $sformatf("hold after reset lasted %0d edges", edges));
        check(near(lo0_rise, $realtime - 0.001), "hold release is not on a lo0 rising edge");
        check(track1_count == 16 && track2_count == 16,
              $sformatf("hold after reset held %0d and %0d track windows", track1_count, track2_count));
        check(share_count == 16, $sformatf("hold after reset held %0d shares", share_count));
        check(dump_count == 14, $sformatf("hold after reset held %0d dumps", dump_count));
        track1_count = 0;
        track2_count = 0;
        share_count = 0;
        dump_count = 0;
        run_lo(40);
        check(track1_count == 40 && track2_count == 40 && share_count == 40 && dump_count == 40,
              $sformatf("40 LO periods after hold held %0d, %0d track windows, %0d shares and %0d dumps",
                        track1_count, track2_count, share_count, dump_count));

        change_range(1'b1, 3);
        run_lo(20);
        change_range(1'b0, 3);
        run_lo(20);

        // second change while hold is still high restarts the count
        @(negedge clk4);
        range = 1'b1;
        repeat (20) @(posedge clk4);
        range = 1'b0;
        edges_until_hold(1'b0, edges);
        check(edges == 2 + 65, $sformatf("hold after a second change ended %0d edges later", edges));
        run_lo(10);

        // asynchronous reset in mid-cycle
        @(posedge clk4);
        #(period / 4.0);
        rst_n = 1'b0;
        #0.001;
        check_reset_values();
        #(2.0 * period);
        check_reset_values();
    endtask

    // CYCLE LIMIT
    // The three cases take about 2000 clk4 cycles. A hung wait stops here
    // instead of running on.
    initial begin
        repeat (10000) @(posedge clk4);
        $fatal(1, "clockgen_tb: cycle limit reached");
    end

    initial begin
        run_case(250.0);   // 4 MHz
        run_case(1250.0);  // 0.8 MHz
        run_case(125.0);   // 8 MHz
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// Quadrature LO, chopper and hold generator for the lock-in loop.
`timescale 1ns / 1ps

module clockgen (
    input  logic clk4,   // 4 f0
    input  logic rst_n,
    input  logic range,  // pin level, asynchronous
    output logic lo0,
    output logic lo45,
    output logic lo90,
    output logic lo135,
    output logic chop,   // f0 / 8
    output logic hold,
    output logic track1, // servo sampler, 135 to 180 deg
    output logic track2, // servo sampler, 315 to 360 deg
    output logic share,  // servo sampler, 0 to 45 deg
    output logic dump    // servo sampler, 45 to 90 deg
);

    localparam int HOLD_CYCLES = 64;  // 16 f0 periods

    logic [1:0] johnson;
    logic [3:0] chop_count;
    logic [2:0] range_sync;
    logic [6:0] hold_count;
    logic       range_changed;
    logic       track_enable;
    logic       dump_enable;

    // QUADRATURE LO
    always_ff @(posedge clk4 or negedge rst_n)
        if (!rst_n)
            johnson <= 2'b00;
        else
            johnson <= {johnson[0], ~johnson[1]};

    assign lo0  = johnson[0];
    assign lo90 = johnson[1];

    // EIGHTH-PERIOD RETIMING
    always_ff @(negedge clk4 or negedge rst_n)
        if (!rst_n) begin
            lo45  <= 1'b0;
            lo135 <= 1'b0;
        end else begin
            lo45  <= lo0;
            lo135 <= lo90;
        end

    // CHOPPER
    // The toggle is taken when the count wraps, which is the clk4 edge that
    // raises lo0, so every chopper half-period holds four whole LO periods.
    always_ff @(posedge clk4 or negedge rst_n)
        if (!rst_n) begin
            chop_count <= 4'd0;
            chop       <= 1'b0;
        end else begin
            chop_count <= chop_count + 4'd1;
            if (chop_count == 4'd0)
                chop <= ~chop;
        end

    // RANGE SYNCHRONISER
    always_ff @(posedge clk4 or negedge rst_n)
        if (!rst_n)
            range_sync <= 3'b000;
        else
            range_sync <= {range_sync[1:0], range};

    assign range_changed = range_sync[2] ^ range_sync[1];

    // HOLD
    // The release comes one edge after the count reaches HOLD_CYCLES. After
    // reset that is the 65th edge, which also raises lo0, so hold spans 16
    // whole LO periods and two whole chopper periods.
    always_ff @(posedge clk4 or negedge rst_n)
        if (!rst_n) begin
            hold_count <= 7'd0;
            hold       <= 1'b1;
        end else if (range_changed) begin
            hold_count <= 7'd0;
            hold       <= 1'b1;
        end else if (hold) begin
            if (hold_count == 7'(HOLD_CYCLES))
                hold <= 1'b0;
            else
                hold_count <= hold_count + 7'd1;
        end

    // SERVO SAMPLER
    // Each window is the product of a retimed phase and a rising-edge phase,
    // so its two ends fall on different clk4 edges. The share window sits
    // between the second sample and the dump, and the drivers open a gap at
    // both of its ends. The enables change on
    // rising edges only, where every window is closed or closing. Dumps start
    // after two whole sample pairs and then run on through the release of
    // hold, because the servo keeps its sink current across the release only
    // if its loop does not change there.
    assign track_enable = hold_count != 7'd0;
    assign dump_enable  = hold_count >= 7'd8;

    assign track1 = track_enable && lo135 && lo0;
    assign track2 = track_enable && !lo135 && !lo0;
    assign share  = track_enable && lo0 && !lo45;
    assign dump   = dump_enable && lo45 && !lo90;

endmodule

// Vector wrapper for d_cosim, whose port lists map to these vectors MSB first.
`timescale 1ns / 1ps

module clockgen_cosim (
    input  logic [2:0] pins,     // {clk4, rst_n, range}
    output logic [9:0] phases    // {lo0, lo45, lo90, lo135, chop, hold_n, track1, track2, share_n, dump_n}
);

    logic hold;
    logic share;
    logic dump;

    clockgen generator (
        .clk4  (pins[2]),
        .rst_n (pins[1]),
        .range (pins[0]),
        .lo0   (phases[9]),
        .lo45  (phases[8]),
        .lo90  (phases[7]),
        .lo135 (phases[6]),
        .chop  (phases[5]),
        .hold  (hold),
        .track1(phases[3]),
        .track2(phases[2]),
        .share (share),
        .dump  (dump)
    );

    // d_cosim holds every output low until Icarus first runs, which is after
    // the operating point. Hold, share and dump leave inverted and the netlist
    // restores them, so the operating point is solved with hold asserted and
    // the servo's sampling and holding capacitors on its integrator input.
    assign phases[4] = ~hold;
    assign phases[1] = ~share;
    assign phases[0] = ~dump;

endmodule

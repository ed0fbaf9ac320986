// Vector wrapper for d_cosim, whose port lists map to these vectors MSB first.
`timescale 1ns / 1ps

module clockgen_cosim (
    input  logic [2:0] pins,     // {clk4, rst_n, range}
    output logic [8:0] phases    // {lo0, lo45, lo90, lo135, chop, hold_n, track1, track2, dump_n}
);

    logic hold;
    logic dump;

    clockgen generator (
        .clk4  (pins[2]),
        .rst_n (pins[1]),
        .range (pins[0]),
        .lo0   (phases[8]),
        .lo45  (phases[7]),
        .lo90  (phases[6]),
        .lo135 (phases[5]),
        .chop  (phases[4]),
        .hold  (hold),
        .track1(phases[2]),
        .track2(phases[1]),
        .dump  (dump)
    );

    // d_cosim holds every output low until Icarus first runs, which is after
    // the operating point. Hold and dump leave inverted and the netlist
    // restores them, so the operating point is solved with hold asserted and
    // the servo's sampling capacitors on its integrator input.
    assign phases[3] = ~hold;
    assign phases[0] = ~dump;

endmodule

// Vector wrapper for d_cosim, whose port lists map to these vectors MSB first.
`timescale 1ns / 1ps

module clockgen_cosim (
    input  logic [2:0] pins,     // {clk4, rst_n, range}
    output logic [5:0] phases    // {lo0, lo45, lo90, lo135, chop, hold_n}
);

    logic hold;

    clockgen generator (
        .clk4  (pins[2]),
        .rst_n (pins[1]),
        .range (pins[0]),
        .lo0   (phases[5]),
        .lo45  (phases[4]),
        .lo90  (phases[3]),
        .lo135 (phases[2]),
        .chop  (phases[1]),
        .hold  (hold)
    );

    // d_cosim holds every output low until Icarus first runs, which is after
    // the operating point. Hold leaves inverted and the netlist restores it,
    // so the operating point is solved with hold asserted.
    assign phases[0] = ~hold;

endmodule

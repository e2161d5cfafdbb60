// ------------------------------------------------------------------------
// sequencer_cosim.v   sequencer gates behind two vectors for d_cosim
// ------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim maps its port lists onto the vectors leftmost bit first, and
// Verilator's vlnggen reorders scalar ports, so one vector each way is used.
module sequencer_cosim (
    input  wire [10:0] pins,
    output wire [4:0]  levels
);

    wire       clk       = pins[10];
    wire       rst_n     = pins[9];
    wire       trig      = pins[8];
    wire [7:0] hold_code = pins[7:0];
    wire       charge;
    wire       arm;
    wire       clear;
    wire       valid;
    reg        unknown = 1'b0;

    sequencer gates (
        .clk       (clk),
        .rst_n     (rst_n),
        .trig      (trig),
        .hold_code (hold_code),
        .charge    (charge),
        .arm       (arm),
        .clear     (clear),
        .valid     (valid)
    );

    // ------------------------------------------------------------ unknown outputs
    // The benches hold rst_n low from time zero, and the reset needs a few
    // flip-flop delays to reach the outputs, so unknowns count from 2 ns on.
    initial #2.0 if ($isunknown({charge, arm, clear, valid})) unknown = 1'b1;

    always @(charge or arm or clear or valid)
        if ($realtime > 2.0 && $isunknown({charge, arm, clear, valid}))
            unknown = 1'b1;

    assign levels = {charge, arm, clear, valid, unknown};

endmodule

// ------------------------------------------------------------------------
// sipm.sv   SiPM bench model, current from avalanches
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module sipm #(
    parameter real STEP = 1.0
) (
    output real current
);

    localparam real CHARGE_PE = 160e-15;   // C
    localparam real DECAY     = 150.0;     // ns

    // Each update gives the mean current of the step just ended, from the
    // charge that the avalanches delivered in it, so a pulse at any time
    // keeps its charge exactly and arrives at most one step late. The
    // updates fall a quarter step after whole steps, clear of the
    // testbench's own events.
    real remaining = 0.0;   // charge still to come, C
    real weighted  = 0.0;   // the same, referred to the last update
    real added     = 0.0;
    real last      = 0.0;

    task automatic avalanche(input real npe);
        weighted += npe * CHARGE_PE * $exp(($realtime - last) / DECAY);
        added    += npe * CHARGE_PE;
    endtask

    initial begin
        current = 0.0;
        #(STEP / 4.0);
        last = $realtime;
        forever begin
            real next;
            #(STEP);
            weighted += remaining;
            next = weighted * $exp(-($realtime - last) / DECAY);
            current = (remaining + added - next) / (STEP * 1e-9);
            remaining = next;
            weighted = 0.0;
            added = 0.0;
            last = $realtime;
        end
    end

endmodule

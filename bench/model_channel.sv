// ------------------------------------------------------------------------
// model_channel.sv   channel model under the whole-channel event train
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_channel;

    // ------------------------------------------------------------ settings
    // The train repeats that of the transistor deck: pulses of npe at
    // pulse times, each event ended by a 20 ns rst_n pulse once read.
    localparam int EVENTS = 4;

    real        npe [EVENTS];
    real        pulse_time [EVENTS];
    real        reset_time [EVENTS];
    real        release_time;
    real        vth_over;
    real        stop_time;
    int         code;
    int         range_setting;

    function automatic real setting(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model_channel: no +%s", name);
        return value;
    endfunction

    // ------------------------------------------------------------ channel
    real        current;
    real        vth = 0.0;
    real        out;
    logic       clk = 1'b0;
    logic       rst_n;
    logic [7:0] hold_code;
    logic       range;
    logic       valid;
    logic       trig;

    sipm detector (.current(current));

    shipeak dut (
        .in        (current),
        .vth       (vth),
        .range     (range),
        .clk       (clk),
        .rst_n     (rst_n),
        .hold_code (hold_code),
        .out       (out),
        .valid     (valid),
        .trig      (trig)
    );

    // ------------------------------------------------------------ clock
    // 100 MHz, first rising edge at 2.5 ns as in the transistor deck
    initial begin
        #2.5;
        forever begin
            clk = 1'b1;
            #5.0;
            clk = 1'b0;
            #5.0;
        end
    end

    // ------------------------------------------------------------ stimulus
    initial begin
        for (int event_index = 0; event_index < EVENTS; event_index++) begin
            npe[event_index]        = setting($sformatf("npe%0d", event_index + 1));
            pulse_time[event_index] = setting($sformatf("t%0d", event_index + 1));
            reset_time[event_index] = setting($sformatf("reset%0d", event_index + 1));
        end
        release_time  = setting("release");
        vth_over      = setting("vth_over");
        stop_time     = setting("stop");
        code          = int'(setting("code"));
        range_setting = int'(setting("range"));
        hold_code = code[7:0];
        range = range_setting[0];
        rst_n = 1'b1;
        #0.1 rst_n = 1'b0;
    end

    // The threshold follows the shaper vth_over above it for the first
    // 50 ns and then stays, as the chip's threshold scan sets it.
    initial begin
        vth = 10.0;
        #1.0;
        while ($realtime < 50.0) begin
            vth = dut.shaper + vth_over;
            #1.0;
        end
    end

    initial begin
        #(release_time) rst_n = 1'b1;
    end

    for (genvar slot = 0; slot < EVENTS; slot++) begin : events
        initial begin
            #1.0;
            #(pulse_time[slot] - 1.0) detector.avalanche(npe[slot]);
        end
        initial begin
            #1.0;
            #(reset_time[slot] - 1.0) rst_n = 1'b0;
            #20.0 rst_n = 1'b1;
        end
    end

    // ------------------------------------------------------------ readings
    // The held output is read 5 ns after valid rises.
    int read_count = 0;

    always @(posedge valid) begin
        #5.0;
        read_count++;
        $display("held_%0d = %.6f", read_count, out);
        $display("hold_delay_%0d = %.3f", read_count, $realtime - 5.0);
    end

    always @(posedge trig)
        $display("trigger = %.3f", $realtime);

    initial begin
        #1.0;
        #(stop_time - 1.0);
        $display("events = %0d", read_count);
        $finish;
    end

endmodule

// ------------------------------------------------------------------------
// model_dark.sv   channel model under SiPM dark counts
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_dark;

    // ------------------------------------------------------------ settings
    real    dark_rate;      // per ns
    real    crosstalk;
    real    vth_over;
    int     events;
    int     code;
    int     seed;
    string  held_path;

    function automatic real setting(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model_dark: no +%s", name);
        return value;
    endfunction

    // ------------------------------------------------------------ channel
    real        current;
    real        vth = 10.0;
    real        out;
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [7:0] hold_code;
    logic       valid;
    logic       trig;

    sipm detector (.current(current));

    shipeak dut (
        .in        (current),
        .vth       (vth),
        .range     (1'b0),
        .clk       (clk),
        .rst_n     (rst_n),
        .hold_code (hold_code),
        .out       (out),
        .valid     (valid),
        .trig      (trig)
    );

    always #5.0 clk = ~clk;

    // ------------------------------------------------------------ random numbers
    // xorshift64, seeded apart from the model's own noise generator
    logic [63:0] random_state;

    function automatic real uniform();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 7;
        random_state ^= random_state << 17;
        return (real'(random_state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // ------------------------------------------------------------ set-up
    // The threshold is set vth_over above the model's baseline after the
    // reset, where the chip's threshold scan would put it.
    initial begin
        dark_rate = setting("dark_rate_khz") * 1e-6;
        crosstalk = setting("crosstalk");
        vth_over  = setting("vth_over");
        events    = int'(setting("events"));
        code      = int'(setting("code"));
        seed      = int'(setting("seed"));
        if (!$value$plusargs("held=%s", held_path))
            $fatal(1, "model_dark: no +held");
        hold_code = code[7:0];
        random_state = 64'h2545f4914f6cdd1d ^ 64'(seed);
        #0.1 rst_n = 1'b0;
        #20.0 rst_n = 1'b1;
        #500.0 vth = dut.baseline + vth_over;
    end

    // ------------------------------------------------------------ dark counts
    // Poisson arrivals at the dark rate. Each avalanche fires a further
    // cell with the cross-talk probability, so n p.e. come with
    // probability (1 - p) p^(n - 1).
    initial begin
        real wait_time;
        real npe;
        #1000.0;
        forever begin
            wait_time = -$ln(uniform()) / dark_rate;
            #(wait_time);
            npe = 1.0;
            while (uniform() < crosstalk)
                npe += 1.0;
            detector.avalanche(npe);
        end
    end

    // ------------------------------------------------------------ readings
    int read_count = 0;
    int held_file;

    initial begin
        #0.2;
        held_file = $fopen(held_path, "w");
        if (held_file == 0)
            $fatal(1, "model_dark: cannot write %s", held_path);
        $fdisplay(held_file, "# held output of each event, V");
    end

    always @(posedge valid) begin
        #5.0;
        $fdisplay(held_file, "%.6f", out);
        read_count++;
        if (read_count == events) begin
            $fclose(held_file);
            $display("events = %0d", read_count);
            $display("time_us = %.1f", $realtime / 1000.0);
            $finish;
        end
    end

endmodule

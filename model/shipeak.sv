// ------------------------------------------------------------------------
// shipeak.sv   real-number model of the read-out channel
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module shipeak (
    input  real        in,
    input  real        vth,
    input  logic       range,
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] hold_code,
    output real        out,
    output logic       valid,
    output logic       trig
);

    // ------------------------------------------------------------ constants
    localparam real STEP       = 1.0;       // ns
    localparam real CHARGE_PE  = 160e-15;   // C
    localparam real SIPM_DECAY = 150.0;     // ns

    // ------------------------------------------------------------ parameters
    // Every parameter comes from the block runs at the corner, as a
    // plusarg; index 0 is the high range and 1 the low range.
    real baseline;
    real gain [2];
    real peaking [2];
    real noise [2];
    real threshold_offset;
    real hysteresis;
    real disc_delay;
    real follow_offset;
    real track_offset;
    real track_slope;
    real droop;
    real buffer_offset;
    int  seed;

    real shaping [2];
    real transimpedance [2];
    real noise_drive [2];

    function automatic real plusarg(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "shipeak model: no +%s", name);
        return value;
    endfunction

    // ------------------------------------------------------------ pulse shape
    // The chain from SiPM current to shaper output is k Rf / (1 + s tau)^2
    // after pole-zero cancellation, and the SiPM current decays with
    // SIPM_DECAY, so one p.e. of charge Q gives Q h(t) with
    //   h(t) = a b^2 [(exp(-a t) - exp(-b t)) / (b - a)^2 - t exp(-b t) / (b - a)]
    // for a = 1 / SIPM_DECAY and b = 1 / tau, in 1/ns.
    function automatic real response(input real tau, input real t);
        real a, b;
        a = 1.0 / SIPM_DECAY;
        b = 1.0 / tau;
        return a * b * b * (($exp(-a * t) - $exp(-b * t)) / ((b - a) * (b - a))
                            - t * $exp(-b * t) / (b - a));
    endfunction

    function automatic real response_slope(input real tau, input real t);
        real a, b;
        a = 1.0 / SIPM_DECAY;
        b = 1.0 / tau;
        return a * b * b * ((b * $exp(-b * t) - a * $exp(-a * t)) / ((b - a) * (b - a))
                            - (1.0 - b * t) * $exp(-b * t) / (b - a));
    endfunction

    // h rises to one peak and then falls, so its slope changes sign once
    function automatic real response_peak_time(input real tau);
        real low, high, middle;
        low = 0.0;
        high = 10.0 * (SIPM_DECAY + tau);
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (response_slope(tau, middle) > 0.0)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // The peak comes later as tau grows, so tau is bisected until the
    // pulse peaks at the measured peaking time.
    function automatic real shaping_time(input real peak_time);
        real low, high, middle;
        low = 5.0;
        high = SIPM_DECAY - 1.0;
        if (response_peak_time(low) > peak_time || response_peak_time(high) < peak_time)
            $fatal(1, "shipeak model: peaking time %.1f ns is out of reach", peak_time);
        repeat (40) begin
            middle = 0.5 * (low + high);
            if (response_peak_time(middle) < peak_time)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // ------------------------------------------------------------ noise source
    // A 64-bit xorshift generator and the Box-Muller transform give the
    // same samples in Icarus and Verilator for the same seed.
    logic [63:0] noise_state;

    function automatic real uniform();
        noise_state ^= noise_state << 13;
        noise_state ^= noise_state >> 7;
        noise_state ^= noise_state << 17;
        return (real'(noise_state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(6.283185307179586 * uniform());
    endfunction

    // Variance of two cascaded one-pole steps, pole a, for unit white input.
    function automatic real two_pole_variance(input real a);
        return (1.0 - a) ** 4 * (1.0 + a * a) / (1.0 - a * a) ** 3;
    endfunction

    initial begin
        baseline         = plusarg("baseline_v");
        gain[0]          = plusarg("gain_high_v");
        gain[1]          = plusarg("gain_low_v");
        peaking[0]       = plusarg("peaking_high_ns");
        peaking[1]       = plusarg("peaking_low_ns");
        noise[0]         = plusarg("noise_high_v");
        noise[1]         = plusarg("noise_low_v");
        threshold_offset = plusarg("threshold_offset_v");
        hysteresis       = plusarg("hysteresis_v");
        disc_delay       = plusarg("disc_delay_ns");
        follow_offset    = plusarg("follow_offset_v");
        track_offset     = plusarg("track_offset_v");
        track_slope      = plusarg("track_slope");
        droop            = plusarg("droop_v_us");
        buffer_offset    = plusarg("buffer_offset_v");
        seed             = int'(plusarg("seed"));
        noise_state      = 64'h9e3779b97f4a7c15 ^ 64'(seed);

        for (int index = 0; index < 2; index++) begin
            shaping[index] = shaping_time(peaking[index]);
            transimpedance[index] = gain[index]
                / (CHARGE_PE * 1e9 * response(shaping[index], response_peak_time(shaping[index])));
            noise_drive[index] = noise[index]
                / $sqrt(two_pole_variance($exp(-STEP / shaping[index])));
        end
    end

    // ------------------------------------------------------------ preamplifier and shaper
    // One step every STEP, half a step off the whole nanoseconds, so the
    // input is never read in the time step in which a testbench on whole
    // or quarter steps writes it. The white noise drives the same two
    // poles, scaled to the rms of the .noise run.
    real stage_1 = 0.0;
    real stage_2 = 0.0;
    real shaper;
    int  selected;

    initial shaper = 0.0;

    always begin
        real pole, drive;
        #(STEP / 2.0);
        forever begin
            selected = range ? 1 : 0;
            pole = $exp(-STEP / shaping[selected]);
            drive = transimpedance[selected] * in + noise_drive[selected] * gaussian();
            stage_1 = drive + (stage_1 - drive) * pole;
            stage_2 = stage_1 + (stage_2 - stage_1) * pole;
            shaper = baseline + stage_2;
            #(STEP);
        end
    end

    // ------------------------------------------------------------ discriminator
    logic above = 1'b0;

    always @(shaper) begin
        if (!above && shaper > vth + threshold_offset)
            above = 1'b1;
        else if (above && shaper < vth + threshold_offset - hysteresis)
            above = 1'b0;
    end

    always @(above)
        trig <= #(disc_delay) above;

    initial trig = 1'b0;

    // ------------------------------------------------------------ sequencer
    logic charge;
    logic arm;
    logic clear;

    sequencer logic_core (
        .clk       (clk),
        .rst_n     (rst_n),
        .trig      (trig),
        .hold_code (hold_code),
        .charge    (charge),
        .arm       (arm),
        .clear     (clear),
        .valid     (valid)
    );

    // ------------------------------------------------------------ peak detector and buffer
    // Armed or in reset a sink is on and the hold node follows the shaper
    // with follow_offset. In the window it keeps the largest value, with a
    // tracking error linear in the height above the baseline, and in hold
    // it droops.
    real hold;

    initial hold = 0.0;

    always @(shaper) begin
        real target;
        if (clear || arm) begin
            hold = shaper + follow_offset;
        end else if (charge) begin
            target = shaper + follow_offset + track_offset + track_slope * (shaper - baseline);
            if (target > hold)
                hold = target;
        end else begin
            hold = hold - droop * STEP / 1000.0;
        end
        out = hold + buffer_offset;
    end

endmodule

// ------------------------------------------------------------------------
// seq_bench.sv   sequencer checks and reset test around the model
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_bench;

    // ------------------------------------------------------------ settings
    localparam real PERIOD       = 10.0;       // ns
    localparam real FIRST_EDGE   = 2.5;        // ns
    localparam real CLOCK_START  = 150.0;      // ns
    localparam real VALID_DELAY  = 200.0;      // ns
    localparam real HOLD_LENGTH  = 2500.0;     // ns
    localparam real RESET_LENGTH = 160.0;      // ns
    localparam real SETTLE       = 1000.0;     // ns after trig falls
    localparam real EXACT        = 0.001;      // ns
    localparam real TIMING_NPE   = 10.0;
    localparam real VTH_OVER     = 0.020;      // V
    localparam real WATCHDOG     = 300000.0;   // ns
    localparam int  ATTEMPTS     = 4;

    // reset test
    localparam real UNKNOWN_ASSERT  = 30.0;    // ns
    localparam real UNKNOWN_RELEASE = 300.3;   // ns
    localparam real UNKNOWN_END     = 1100.0;  // ns

    // held output per p.e., high and low range
    localparam real GAIN_HIGH_MIN = 0.025;     // V
    localparam real GAIN_HIGH_MAX = 0.055;     // V
    localparam real GAIN_LOW_MIN  = 0.003;     // V
    localparam real GAIN_LOW_MAX  = 0.007;     // V

    // ------------------------------------------------------------ channel
    real        current;
    real        vth;
    real        out;
    logic       clk;
    logic       rst_n;
    logic       range;
    logic [7:0] hold_code;
    logic       valid;
    logic       trig;
    logic       charge;
    logic       arm;
    logic       clear;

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

    assign charge = dut.logic_core.charge;
    assign arm    = dut.logic_core.arm;
    assign clear  = dut.logic_core.clear;

    // ------------------------------------------------------------ clock
    // Unknown for the reset test, then 100 MHz on the model bench's grid
    initial begin
        clk = 1'bx;
        #(CLOCK_START) clk = 1'b0;
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    function automatic realtime next_edge(input realtime after);
        return FIRST_EDGE + PERIOD * ($floor((after - FIRST_EDGE) / PERIOD + EXACT / PERIOD) + 1.0);
    endfunction

    // first time after a given one that lies phase ns past a rising edge
    function automatic realtime at_phase(input realtime after, input real phase);
        return next_edge(after - phase) + phase;
    endfunction

    function automatic real phase_of(input realtime moment);
        return moment - (next_edge(moment) - PERIOD);
    endfunction

    function automatic real distance(input real first, input real second);
        return first > second ? first - second : second - first;
    endfunction

    task automatic wait_until(input realtime moment);
        if (moment > $realtime)
            #(moment - $realtime);
    endtask

    // ------------------------------------------------------------ edge log
    localparam int TRIG    = 0;
    localparam int CHARGE  = 1;
    localparam int VALID   = 2;
    localparam int CLEAR   = 3;
    localparam int ARM     = 4;
    localparam int SIGNALS = 5;

    int      rises [SIGNALS];
    int      falls [SIGNALS];
    realtime last_rise [SIGNALS];
    realtime last_fall [SIGNALS];
    int      mark_rises [SIGNALS];
    int      mark_falls [SIGNALS];

    initial begin
        for (int index = 0; index < SIGNALS; index++) begin
            rises[index]      = 0;
            falls[index]      = 0;
            last_rise[index]  = -1.0;
            last_fall[index]  = -1.0;
            mark_rises[index] = 0;
            mark_falls[index] = 0;
        end
    end

    task automatic note_edge(input int index, input logic value);
        if (value === 1'b1) begin
            rises[index]++;
            last_rise[index] = $realtime;
        end else if (value === 1'b0) begin
            falls[index]++;
            last_fall[index] = $realtime;
        end
    endtask

    always @(trig)   note_edge(TRIG, trig);
    always @(charge) note_edge(CHARGE, charge);
    always @(valid)  note_edge(VALID, valid);
    always @(clear)  note_edge(CLEAR, clear);
    always @(arm)    note_edge(ARM, arm);

    logic trig_at_arm;

    always @(posedge arm)
        trig_at_arm = trig;

    task automatic mark();
        for (int index = 0; index < SIGNALS; index++) begin
            mark_rises[index] = rises[index];
            mark_falls[index] = falls[index];
        end
    endtask

    function automatic int risen(input int index);
        return rises[index] - mark_rises[index];
    endfunction

    function automatic int fallen(input int index);
        return falls[index] - mark_falls[index];
    endfunction

    // ------------------------------------------------------------ checks
    localparam int PLACEMENT    = 0;
    localparam int ARMED_IDLE   = 1;
    localparam int ARM_DROP     = 2;
    localparam int HOLD_EDGE    = 3;
    localparam int VALID_EDGES  = 4;
    localparam int HOLD_END     = 5;
    localparam int RESET_END    = 6;
    localparam int IGNORED      = 7;
    localparam int RESET_VALUES = 8;
    localparam int RESTART      = 9;
    localparam int HELD_OUTPUT  = 10;
    localparam int RESET_TEST   = 11;
    localparam int GROUPS       = 12;

    int failures = 0;
    int checks   = 0;
    int group_checks [GROUPS];
    int group_failures [GROUPS];

    initial begin
        for (int group = 0; group < GROUPS; group++) begin
            group_checks[group]   = 0;
            group_failures[group] = 0;
        end
    end

    function automatic string group_name(input int group);
        case (group)
            PLACEMENT:    return "trigger placement";
            ARMED_IDLE:   return "idle in ARMED";
            ARM_DROP:     return "arm drop at the trigger";
            HOLD_EDGE:    return "hold edge";
            VALID_EDGES:  return "valid edges";
            HOLD_END:     return "HOLD length";
            RESET_END:    return "RESET length";
            IGNORED:      return "ignored triggers";
            RESET_VALUES: return "reset values";
            RESTART:      return "restart after release";
            HELD_OUTPUT:  return "held output";
            RESET_TEST:   return "reset test";
            default:      return "other";
        endcase
    endfunction

    task automatic check(input int group, input bit pass, input string message);
        checks++;
        group_checks[group]++;
        if (!pass) begin
            failures++;
            group_failures[group]++;
            $display("FAIL at %.3f ns, %s: %s", $realtime, group_name(group), message);
        end
    endtask

    // exactly one edge since the last mark, at the expected time
    task automatic check_edge(input int group, input int index, input bit rising,
                              input realtime expected, input string what);
        int      count;
        realtime seen;
        count = rising ? risen(index) : fallen(index);
        seen  = rising ? last_rise[index] : last_fall[index];
        check(group, count == 1 && distance(seen, expected) < EXACT,
              $sformatf("%s expected once at %.3f ns, seen %0d times, last at %.3f ns",
                        what, expected, count, seen));
    endtask

    // ------------------------------------------------------------ watchdog
    initial begin
        #(WATCHDOG);
        $fatal(1, "seq_bench: watchdog at %.0f ns, the bench did not finish", $realtime);
    end

    // ------------------------------------------------------------ reset test
    // Every logic input is unknown until rst_n is asserted, and the clock
    // stays unknown for a while after. From the assertion on, each output
    // is sampled every ns, through the release and with range and
    // hold_code still unknown.
    int reset_unknowns = 0;
    int reset_samples  = 0;

    initial begin
        #(UNKNOWN_ASSERT + 1.0);
        while ($realtime <= UNKNOWN_END) begin
            reset_samples += 5;
            reset_unknowns += $isunknown(valid) + $isunknown(trig) + $isunknown(charge)
                            + $isunknown(arm) + $isunknown(clear);
            #1.0;
        end
    end

    // ------------------------------------------------------------ baseline
    real baseline = 0.0;

    initial begin
        real sum;
        int  count;
        sum = 0.0;
        count = 0;
        #100.0;
        repeat (800) begin
            sum += dut.shaper;
            count++;
            #1.0;
        end
        baseline = sum / count;
    end

    // ------------------------------------------------------------ events
    real     latency       = 0.0;   // trigger after a TIMING_NPE avalanche, ns
    int      latency_count = 0;
    real     event_npe;
    int      event_code;
    real     event_pedestal;
    realtime event_avalanche;
    realtime event_trigger;
    realtime event_hold;
    realtime event_hold_early;
    bit      event_triggered;

    // Waits until trig has been low for SETTLE, so the shaper is back at
    // its baseline and the next avalanche gives a new rising edge.
    task automatic settle();
        wait (trig === 1'b0);
        wait_until(last_fall[TRIG] + SETTLE);
    endtask

    // time of the first trigger after an avalanche, or -1
    task automatic avalanche_trigger(input real npe, input realtime limit, output realtime rise);
        int count;
        count = rises[TRIG];
        detector.avalanche(npe);
        while (rises[TRIG] == count && $realtime < limit)
            #1.0;
        rise = rises[TRIG] > count ? last_rise[TRIG] : -1.0;
    endtask

    // An avalanche in ARMED, aimed so the trigger lands phase ns after a
    // rising clock edge once the latency is known (phase < 0: not aimed).
    task automatic launch(input real npe, input int code, input real phase);
        real     sum;
        realtime first;
        realtime moment;
        int      cycles;

        settle();
        hold_code = code[7:0];
        sum = 0.0;
        repeat (16) begin
            #1.0;
            sum += out;
        end
        event_pedestal = sum / 16.0;
        event_npe = npe;
        event_code = code;

        mark();
        check(ARMED_IDLE, arm === 1'b1 && clear === 1'b0 && charge === 1'b1 && valid === 1'b0,
              $sformatf("before an event arm %b clear %b charge %b valid %b, expected 1 0 1 0",
                        arm, clear, charge, valid));

        if (phase < 0.0 || latency_count == 0)
            moment = $realtime + 1.0;
        else
            moment = next_edge($realtime + latency + 5.0) + phase - latency;
        wait_until(moment);
        event_avalanche = $realtime;
        avalanche_trigger(npe, $realtime + 500.0, event_trigger);
        event_triggered = event_trigger >= 0.0;
        check(PLACEMENT, event_triggered,
              $sformatf("no trigger within 500 ns of a %.1f p.e. avalanche", npe));
        if (event_triggered && npe == TIMING_NPE && range === 1'b0) begin
            latency = (latency * latency_count + event_trigger - event_avalanche)
                    / (latency_count + 1);
            latency_count++;
        end

        // A trigger on a clock edge races it in zero-delay RTL, so it may
        // be taken at that edge or the next one.
        first = next_edge(event_trigger);
        cycles = code < 3 ? 2 : code;
        event_hold = first + cycles * PERIOD;
        event_hold_early = distance(phase_of(event_trigger), 0.0) < EXACT
                         ? event_hold - PERIOD : event_hold;
    endtask

    // Runs the event launched last to its re-arm and checks every edge.
    task automatic check_event(input bit read_held);
        int      count;
        realtime hold_edge;
        real     held;
        real     per_pe;
        real     low;
        real     high;

        wait_until(event_hold + VALID_DELAY + 5.0);
        held = out;
        wait_until(event_hold + HOLD_LENGTH + RESET_LENGTH + 50.0);

        // window
        check_edge(ARM_DROP, ARM, 1'b0, event_trigger, "arm drop at the trigger");
        count = fallen(CHARGE);
        check(HOLD_EDGE, count == 1 && (distance(last_fall[CHARGE], event_hold) < EXACT
                                     || distance(last_fall[CHARGE], event_hold_early) < EXACT),
              $sformatf("code %0d, trigger at %.3f ns: %0d hold edges, last %.3f ns after the trigger, expected %.3f ns",
                        event_code, event_trigger, count, last_fall[CHARGE] - event_trigger,
                        event_hold - event_trigger));
        hold_edge = count == 1 ? last_fall[CHARGE] : event_hold;

        // valid and HOLD
        check_edge(VALID_EDGES, VALID, 1'b1, hold_edge + VALID_DELAY, "valid rise");
        check_edge(VALID_EDGES, VALID, 1'b0, hold_edge + HOLD_LENGTH, "valid fall");
        check_edge(HOLD_END, CHARGE, 1'b1, hold_edge + HOLD_LENGTH, "charge rise at the end of HOLD");
        check_edge(HOLD_END, CLEAR, 1'b1, hold_edge + HOLD_LENGTH, "clear rise at the end of HOLD");

        // RESET
        check_edge(RESET_END, CLEAR, 1'b0, hold_edge + HOLD_LENGTH + RESET_LENGTH, "clear fall");
        check_edge(RESET_END, ARM, 1'b1, hold_edge + HOLD_LENGTH + RESET_LENGTH, "arm rise");

        if (read_held) begin
            per_pe = (held - event_pedestal) / event_npe;
            low  = range === 1'b1 ? GAIN_LOW_MIN : GAIN_HIGH_MIN;
            high = range === 1'b1 ? GAIN_LOW_MAX : GAIN_HIGH_MAX;
            $display("held %.1f p.e., range %b: pedestal %.4f V, held %.4f V, %.2f mV/p.e.",
                     event_npe, range, event_pedestal, held, per_pe * 1000.0);
            check(HELD_OUTPUT, per_pe >= low && per_pe <= high,
                  $sformatf("%.1f p.e. in range %b held %.2f mV/p.e. above the pedestal, expected %.0f to %.0f",
                            event_npe, range, per_pe * 1000.0, low * 1000.0, high * 1000.0));
        end
    endtask

    task automatic finish_event(input bit read_held);
        if (event_triggered)
            check_event(read_held);
    endtask

    task automatic run_event(input real npe, input int code, input real phase);
        launch(npe, code, phase);
        finish_event(1'b0);
    endtask

    // ------------------------------------------------------------ reset pulses
    // state_before is {charge, arm, clear, valid} just before rst_n falls
    task automatic reset_pulse(input realtime assert_time, input realtime release_time,
                               input logic [3:0] state_before, input string where);
        realtime restart;

        wait_until(assert_time);
        check(PLACEMENT, {charge, arm, clear, valid} === state_before,
              $sformatf("before rst_n in %s charge arm clear valid %b, expected %b",
                        where, {charge, arm, clear, valid}, state_before));
        rst_n = 1'b0;
        #0.1;
        check(RESET_VALUES, charge === 1'b1 && clear === 1'b1 && arm === 1'b0 && valid === 1'b0,
              $sformatf("rst_n asserted in %s at %.3f ns: charge %b clear %b arm %b valid %b, expected 1 1 0 0",
                        where, assert_time, charge, clear, arm, valid));
        mark();

        wait_until(release_time);
        check(RESET_VALUES, charge === 1'b1 && clear === 1'b1 && arm === 1'b0 && valid === 1'b0
                            && fallen(CHARGE) == 0 && fallen(CLEAR) == 0
                            && risen(ARM) == 0 && risen(VALID) == 0,
              $sformatf("outputs moved while rst_n was held from %.3f ns (%s)", assert_time, where));
        rst_n = 1'b1;

        // two synchroniser edges, then RESET_LENGTH
        restart = next_edge(release_time) + PERIOD + RESET_LENGTH;
        wait_until(restart + 20.0);
        check_edge(RESTART, CLEAR, 1'b0, restart,
                   $sformatf("clear fall after release at phase %.1f ns (%s)", phase_of(release_time), where));
        check_edge(RESTART, ARM, 1'b1, restart,
                   $sformatf("arm rise after release at phase %.1f ns (%s)", phase_of(release_time), where));
        check(RESTART, fallen(CHARGE) == 0 && risen(VALID) == 0 && risen(CLEAR) == 0,
              $sformatf("hold edge, valid or clear rise during the restart (%s)", where));

        // the trigger of an interrupted event may still be high
        mark();
        settle();
        check(IGNORED, fallen(CHARGE) == 0 && fallen(ARM) == 0 && arm === 1'b1,
              $sformatf("a window opened with no new trigger after the restart (%s)", where));
    endtask

    // ------------------------------------------------------------ sequence
    initial begin
        int      codes [6];
        bit      hit;
        real     target;
        real     phase;
        realtime moment;
        realtime hold_edge;
        realtime first_rise;
        realtime second_rise;
        real     reference;
        real     after_first;
        real     after_second;
        bit      high_at_arm;

        codes[0] = 0;
        codes[1] = 1;
        codes[2] = 2;
        codes[3] = 3;
        codes[4] = 100;
        codes[5] = 255;
        rst_n = 1'bx;
        range = 1'bx;
        hold_code = 8'bx;
        vth = 10.0;

        // unknown inputs, then rst_n asserted with the rest still unknown
        #(UNKNOWN_ASSERT - 10.0);
        check(RESET_TEST, $isunknown(charge) && $isunknown(arm) && $isunknown(clear) && $isunknown(valid),
              "outputs already known before reset, so the reset test would prove nothing");
        reset_pulse(UNKNOWN_ASSERT, UNKNOWN_RELEASE, 4'bxxxx, "power-up with unknown inputs");
        wait_until(UNKNOWN_END);

        range = 1'b0;
        hold_code = 8'd0;
        vth = baseline + VTH_OVER;
        $display("baseline %.4f V, threshold %.4f V", baseline, vth);

        // held output
        launch(1.0, 30, -1.0);
        finish_event(1'b1);
        launch(3.0, 30, -1.0);
        finish_event(1'b1);
        launch(TIMING_NPE, 30, -1.0);
        finish_event(1'b1);
        range = 1'b1;
        launch(20.0, 30, -1.0);
        finish_event(1'b1);
        range = 1'b0;
        $display("trigger latency %.2f ns at %.0f p.e.", latency, TIMING_NPE);

        // hold edge at each code, trigger just after and just before an edge
        foreach (codes[index]) begin
            for (int side = 0; side < 2; side++) begin
                target = side == 0 ? 2.5 : 7.5;
                hit = 1'b0;
                phase = -1.0;
                for (int attempt = 0; attempt < ATTEMPTS && !hit; attempt++) begin
                    launch(TIMING_NPE, codes[index], target);
                    finish_event(1'b0);
                    if (event_triggered) begin
                        phase = phase_of(event_trigger);
                        hit = side == 0 ? phase > EXACT && phase < 5.0 - EXACT
                                        : phase > 5.0 + EXACT && phase < PERIOD - EXACT;
                    end
                end
                check(PLACEMENT, hit,
                      $sformatf("code %0d: no trigger %s a clock edge in %0d attempts, last at phase %.3f ns",
                                codes[index], side == 0 ? "just after" : "just before", ATTEMPTS, phase));
            end
        end

        // triggers in HOLD, before valid and with valid high, the second
        // still high when ARMED begins
        launch(TIMING_NPE, 120, 4.0);
        wait_until(event_hold + 40.0);
        reference = out;
        check(PLACEMENT, trig === 1'b0, "trig still high from the event at the first avalanche in HOLD");
        wait_until(event_hold + 50.0);
        avalanche_trigger(TIMING_NPE, event_hold + 500.0, first_rise);
        wait_until(event_hold + 1000.0);
        after_first = out;
        wait_until(event_hold + 2350.0);
        avalanche_trigger(TIMING_NPE, event_hold + 2490.0, second_rise);
        wait_until(event_hold + 2490.0);
        after_second = out;
        finish_event(1'b0);
        high_at_arm = trig_at_arm === 1'b1;
        hold_edge = last_fall[CHARGE];
        check(PLACEMENT, first_rise > hold_edge && first_rise < hold_edge + VALID_DELAY,
              $sformatf("first trigger in HOLD at %.3f ns, expected between the hold edge %.3f ns and valid",
                        first_rise, hold_edge));
        check(PLACEMENT, second_rise > hold_edge + VALID_DELAY && second_rise < hold_edge + HOLD_LENGTH
                         && high_at_arm,
              $sformatf("second trigger in HOLD at %.3f ns, expected with valid high and still high in ARMED (%b)",
                        second_rise, high_at_arm));
        check(IGNORED, distance(after_first, reference) < 0.002 && distance(after_second, reference) < 0.002,
              $sformatf("held output moved by a pulse in HOLD: %.4f V, then %.4f V and %.4f V",
                        reference, after_first, after_second));
        mark();
        settle();
        check(IGNORED, fallen(CHARGE) == 0 && fallen(ARM) == 0 && arm === 1'b1,
              "a window opened from a trigger left high from HOLD");

        // trigger in RESET, still high when ARMED begins
        launch(TIMING_NPE, 20, 6.0);
        wait_until(event_hold + HOLD_LENGTH + 60.0 - latency);
        avalanche_trigger(TIMING_NPE, event_hold + HOLD_LENGTH + RESET_LENGTH, first_rise);
        finish_event(1'b0);
        high_at_arm = trig_at_arm === 1'b1;
        hold_edge = last_fall[CHARGE];
        check(PLACEMENT, first_rise >= hold_edge + HOLD_LENGTH
                         && first_rise < hold_edge + HOLD_LENGTH + RESET_LENGTH && high_at_arm,
              $sformatf("trigger at %.3f ns, expected in RESET from %.3f ns and still high in ARMED (%b)",
                        first_rise, hold_edge + HOLD_LENGTH, high_at_arm));
        mark();
        settle();
        check(IGNORED, fallen(CHARGE) == 0 && fallen(ARM) == 0 && arm === 1'b1,
              "a window opened from a trigger left high from RESET");
        run_event(TIMING_NPE, 20, 3.0);

        // rst_n in each state, released at several clock phases
        moment = at_phase($realtime + 50.0, 0.2);
        reset_pulse(moment, at_phase(moment + 20.0, 3.7), 4'b1100, "ARMED");
        run_event(TIMING_NPE, 20, 4.0);

        launch(TIMING_NPE, 100, 3.0);
        moment = at_phase(event_trigger + 300.0, 4.4);
        reset_pulse(moment, at_phase(moment + 40.0, 9.8), 4'b1000, "WINDOW");
        run_event(TIMING_NPE, 20, 5.0);

        launch(TIMING_NPE, 10, 5.0);
        moment = at_phase(event_hold + 100.0, 3.0);
        reset_pulse(moment, at_phase(moment + 0.5, 5.0), 4'b0000, "HOLD before valid");
        run_event(TIMING_NPE, 20, 6.0);

        launch(TIMING_NPE, 10, 7.0);
        moment = at_phase(event_hold + 1000.0, 5.5);
        reset_pulse(moment, at_phase(moment + 200.0, 0.2), 4'b0001, "HOLD with valid high");
        run_event(TIMING_NPE, 20, 7.0);

        launch(TIMING_NPE, 10, 4.0);
        moment = at_phase(event_hold + HOLD_LENGTH + 80.0, 8.0);
        reset_pulse(moment, at_phase(moment + 30.0, 6.3), 4'b1010, "RESET");
        run_event(TIMING_NPE, 20, 3.5);

        moment = at_phase($realtime + 50.0, 4.0);
        reset_pulse(moment, at_phase(moment + 15.0, 1.0), 4'b1100, "ARMED");
        run_event(TIMING_NPE, 20, 4.5);

        moment = at_phase($realtime + 50.0, 6.0);
        reset_pulse(moment, at_phase(moment + 50.0, 9.0), 4'b1100, "ARMED");
        run_event(TIMING_NPE, 20, 5.5);

        moment = at_phase($realtime + 50.0, 9.0);
        reset_pulse(moment, at_phase(moment + 5.0, 7.5), 4'b1100, "ARMED");
        run_event(TIMING_NPE, 20, 6.5);

        // summary
        for (int group = 0; group < GROUPS; group++)
            $display("%-24s %4d checks, %0d failed", group_name(group),
                     group_checks[group], group_failures[group]);
        $display("reset test: %0d output samples after rst_n", reset_samples);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

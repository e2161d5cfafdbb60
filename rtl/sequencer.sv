// shipeak read-out sequencer
// ------------------------------------------------------------------------
// sequencer.sv   window, hold, reset and valid timing
// ------------------------------------------------------------------------

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trig,
    input  logic [7:0] hold_code,
    output logic       charge,
    output logic       arm,
    output logic       clear,
    output logic       valid
);

    // ------------------------------------------------------------ constants
    localparam logic [7:0] HOLD_CYCLES  = 8'd250;
    localparam logic [7:0] VALID_DELAY  = 8'd20;
    localparam logic [7:0] RESET_CYCLES = 8'd16;
    localparam logic [7:0] SYNC_CYCLES  = 8'd3;

    typedef enum logic [1:0] {
        RESET  = 2'd0,
        ARMED  = 2'd1,
        WINDOW = 2'd2,
        HOLD   = 2'd3
    } state_t;

    state_t     state;
    logic [7:0] count;
    logic       window_q;
    logic       window_clear_q;
    logic       sync_1;
    logic       sync_2;
    logic       armed_q;
    logic       charge_q;
    logic       clear_q;
    logic       valid_q;
    logic       reset_sync_1;
    logic       reset_n;

    // ------------------------------------------------------------ reset synchroniser
    // rst_n is asserted asynchronously and released on clk through two
    // flip-flops, so every flip-flop below leaves reset on the same edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync_1 <= 1'b0;
            reset_n      <= 1'b0;
        end else begin
            reset_sync_1 <= 1'b1;
            reset_n      <= reset_sync_1;
        end
    end

    // ------------------------------------------------------------ window flip-flop
    // Clocked by the discriminator and cleared only by a register, so the
    // asynchronous clear never sees a decode glitch.
    always_ff @(posedge trig or posedge window_clear_q) begin
        if (window_clear_q)
            window_q <= 1'b0;
        else
            window_q <= 1'b1;
    end

    // ------------------------------------------------------------ synchroniser
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sync_1 <= 1'b0;
            sync_2 <= 1'b0;
        end else begin
            sync_1 <= window_q;
            sync_2 <= sync_1;
        end
    end

    // ------------------------------------------------------------ state machine
    // The trigger reaches the state machine three clock edges after it sets
    // the window flip-flop at the earliest, so the window count starts at
    // hold_code - 3 and codes 0 to 2 go straight to HOLD.
    state_t     next_state;
    logic [7:0] next_count;
    logic       entering_valid;

    always_comb begin
        next_state = state;
        next_count = count;
        case (state)
            RESET: begin
                next_count = count + 8'd1;
                if (count == RESET_CYCLES - 8'd1) begin
                    next_state = ARMED;
                    next_count = 8'd0;
                end
            end

            ARMED: begin
                if (sync_2) begin
                    if (hold_code < SYNC_CYCLES) begin
                        next_state = HOLD;
                        next_count = 8'd0;
                    end else begin
                        next_state = WINDOW;
                        next_count = hold_code - SYNC_CYCLES;
                    end
                end
            end

            WINDOW: begin
                next_count = count - 8'd1;
                if (count == 8'd0) begin
                    next_state = HOLD;
                    next_count = 8'd0;
                end
            end

            HOLD: begin
                next_count = count + 8'd1;
                if (count == HOLD_CYCLES - 8'd1) begin
                    next_state = RESET;
                    next_count = 8'd0;
                end
            end

            default: begin
                next_state = RESET;
                next_count = 8'd0;
            end
        endcase
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= RESET;
            count <= 8'd0;
        end else begin
            state <= next_state;
            count <= next_count;
        end
    end

    // ------------------------------------------------------------ registered outputs
    // Each output register is loaded from the state being entered, so it
    // changes on the same clock edge as the state.
    assign entering_valid = (state == HOLD) && (count == VALID_DELAY - 8'd1);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            window_clear_q <= 1'b1;
            armed_q        <= 1'b0;
            charge_q       <= 1'b1;
            clear_q        <= 1'b1;
            valid_q        <= 1'b0;
        end else begin
            window_clear_q <= (next_state == RESET);
            armed_q        <= (next_state == ARMED);
            charge_q       <= (next_state != HOLD);
            clear_q        <= (next_state == RESET);
            if (next_state != HOLD)
                valid_q <= 1'b0;
            else if (entering_valid)
                valid_q <= 1'b1;
        end
    end

    // ------------------------------------------------------------ outputs
    // arm is the only combinational output. It drops as soon as the trigger
    // sets the window flip-flop, without waiting for the clock.
    assign arm    = armed_q & ~window_q;
    assign charge = charge_q;
    assign clear  = clear_q;
    assign valid  = valid_q;

endmodule

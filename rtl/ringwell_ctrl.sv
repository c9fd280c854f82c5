// Controller that counts ringwell strikes, re-arms the sensor and sequences its settings.
module ringwell_ctrl #(
    parameter int POR_CYCLES   = 6000,  // RST after power-on, 60 us at 100 MHz
    parameter int HOLD_CYCLES  = 7,     // RST after a setting change, 60 ns needed
    parameter int REARM_CYCLES = 6,     // flag seen to re-arm pulse, 3 tau at the worst corner
    parameter int PULSE_CYCLES = 1,     // re-arm pulse of RST, 2 ns needed
    parameter int COUNT_WIDTH  = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en_req,                // clk domain
    input  logic rng_req,               // clk domain
    input  logic alarm_clear,
    output logic alarm,
    output logic [COUNT_WIDTH-1:0] strike_count,
    output logic ready,
    input  logic flag,                  // asynchronous
    output logic sensor_rst,
    output logic sensor_en,
    output logic sensor_rng
);

    // TIMER SIZES
    localparam int BLANK_CYCLES = 2;    // synchroniser depth
    localparam int LONGEST_A = (POR_CYCLES > HOLD_CYCLES) ? POR_CYCLES : HOLD_CYCLES;
    localparam int LONGEST_B = (REARM_CYCLES > PULSE_CYCLES) ? REARM_CYCLES : PULSE_CYCLES;
    localparam int LONGEST = (LONGEST_A > LONGEST_B) ? LONGEST_A : LONGEST_B;
    localparam int TIMER_WIDTH = $clog2(LONGEST + 1);

    // A timer loaded with N - 1 keeps its state for N cycles. A count of zero or one gives one
    // cycle.
    localparam logic [TIMER_WIDTH-1:0] POR_LOAD   = (POR_CYCLES > 1) ? POR_CYCLES - 1 : 0;
    localparam logic [TIMER_WIDTH-1:0] HOLD_LOAD  = (HOLD_CYCLES > 1) ? HOLD_CYCLES - 1 : 0;
    localparam logic [TIMER_WIDTH-1:0] REARM_LOAD = (REARM_CYCLES > 1) ? REARM_CYCLES - 1 : 0;
    localparam logic [TIMER_WIDTH-1:0] PULSE_LOAD = (PULSE_CYCLES > 1) ? PULSE_CYCLES - 1 : 0;
    localparam logic [TIMER_WIDTH-1:0] BLANK_LOAD = BLANK_CYCLES - 1;

    typedef enum logic [2:0] {
        POWER_ON,   // RST high after reset
        APPLY,      // RST high, settings load at the end of this cycle
        HOLD,       // RST high after a setting change
        BLANK,      // released, synchroniser still holds the cleared flag
        ARMED,
        WAIT,       // strike seen, well decaying
        PULSE       // re-arm pulse of RST
    } state_t;

    state_t state, state_next;
    logic [TIMER_WIDTH-1:0] timer, timer_next;
    logic reset_n;
    logic flag_sync, flag_last;
    logic settings_differ;
    logic strike;

    // RESET SYNCHRONISER
    logic [1:0] reset_pipe;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // FLAG SYNCHRONISER
    logic [2:0] flag_pipe;              // two synchroniser flops, then one for the edge

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            flag_pipe <= 3'b000;
        else
            flag_pipe <= {flag_pipe[1:0], flag};
    end

    assign flag_sync = flag_pipe[1];
    assign flag_last = flag_pipe[2];

    // STRIKE DETECTION
    // A FLAG that rises in the two cycles before a setting change raises RST leaves the
    // synchroniser only in APPLY or the first HOLD cycle, after RST has cleared it. Its rising
    // edge is counted there, so the setting change does not lose the strike.
    assign strike = (state == ARMED && flag_sync)
                 || ((state == APPLY || state == HOLD) && flag_sync && !flag_last);

    assign settings_differ = (en_req != sensor_en) || (rng_req != sensor_rng);

    // NEXT STATE
    always_comb begin
        state_next = state;
        timer_next = (timer != '0) ? timer - 1'b1 : timer;

        case (state)
            POWER_ON:
                if (timer == '0)
                    state_next = APPLY;

            APPLY: begin
                state_next = HOLD;
                timer_next = HOLD_LOAD;
            end

            HOLD:
                if (settings_differ) begin
                    state_next = APPLY;
                end else if (timer == '0) begin
                    state_next = BLANK;
                    timer_next = BLANK_LOAD;
                end

            BLANK:
                if (timer == '0)
                    state_next = ARMED;

            ARMED:
                if (flag_sync) begin
                    state_next = WAIT;
                    timer_next = REARM_LOAD;
                end else if (settings_differ) begin
                    state_next = APPLY;
                end

            WAIT:
                if (timer == '0) begin
                    state_next = PULSE;
                    timer_next = PULSE_LOAD;
                end

            PULSE:
                if (timer == '0) begin
                    if (settings_differ) begin
                        state_next = APPLY;
                    end else begin
                        state_next = BLANK;
                        timer_next = BLANK_LOAD;
                    end
                end

            default: begin
                state_next = POWER_ON;
                timer_next = POR_LOAD;
            end
        endcase
    end

    // STATE AND SENSOR PINS
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= POWER_ON;
            timer <= POR_LOAD;
            sensor_rst <= 1'b1;
            sensor_en <= 1'b0;
            sensor_rng <= 1'b0;
        end else begin
            state <= state_next;
            timer <= timer_next;
            sensor_rst <= !(state_next == BLANK || state_next == ARMED || state_next == WAIT);
            if (state == APPLY) begin
                sensor_en <= en_req;
                sensor_rng <= rng_req;
            end
        end
    end

    assign ready = (state == BLANK || state == ARMED) && !settings_differ;

    // ALARM AND COUNT
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            alarm <= 1'b0;
            strike_count <= '0;
        end else if (alarm_clear) begin
            alarm <= strike;
            strike_count <= {{(COUNT_WIDTH - 1){1'b0}}, strike};
        end else if (strike) begin
            alarm <= 1'b1;
            if (strike_count != {COUNT_WIDTH{1'b1}})
                strike_count <= strike_count + 1'b1;
        end
    end

endmodule

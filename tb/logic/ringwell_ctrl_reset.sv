`timescale 1ns/1ps

module ringwell_ctrl_reset;

    localparam real PERIOD_NS = 10.0;
    localparam int UNKNOWN_CYCLES = 20;     // every input unknown
    localparam int RANDOM_CYCLES = 20;      // random inputs before rst_n
    localparam int RESET_CYCLES = 5;
    localparam int RUN_CYCLES = 8000;       // past the default power-on hold of 6000 cycles
    localparam int SECOND_RESET_CYCLE = 7300;
    localparam int WIDE = 8;
    localparam int NARROW = 3;
    localparam int OUTPUT_BITS = 2 * 5 + WIDE + NARROW;

    logic clk = 1'b0;
    logic rst_n;
    logic en_req;
    logic rng_req;
    logic alarm_clear;
    logic flag;

    logic wide_alarm, wide_ready, wide_rst, wide_en, wide_rng;
    logic [WIDE-1:0] wide_count;
    logic quick_alarm, quick_ready, quick_rst, quick_en, quick_rng;
    logic [NARROW-1:0] quick_count;

    int seed = 1;
    int unknown_outputs = 0;
    int checked_cycles = 0;
    bit checking = 1'b0;
    bit finished = 1'b0;

    always #(PERIOD_NS / 2.0) clk = !clk;

    // DEVICES
    // The second controller has short timers, so random inputs take it through every state.
    ringwell_ctrl #(.COUNT_WIDTH(WIDE)) wide (
        .clk(clk), .rst_n(rst_n), .en_req(en_req), .rng_req(rng_req), .alarm_clear(alarm_clear),
        .alarm(wide_alarm), .strike_count(wide_count), .ready(wide_ready), .flag(flag),
        .sensor_rst(wide_rst), .sensor_en(wide_en), .sensor_rng(wide_rng)
    );

    ringwell_ctrl #(
        .POR_CYCLES(20), .HOLD_CYCLES(3), .REARM_CYCLES(2), .PULSE_CYCLES(2), .COUNT_WIDTH(NARROW)
    ) quick (
        .clk(clk), .rst_n(rst_n), .en_req(en_req), .rng_req(rng_req), .alarm_clear(alarm_clear),
        .alarm(quick_alarm), .strike_count(quick_count), .ready(quick_ready), .flag(flag),
        .sensor_rst(quick_rst), .sensor_en(quick_en), .sensor_rng(quick_rng)
    );

    // OUTPUT CHECK
    function automatic int unknown_bits(input logic [OUTPUT_BITS-1:0] bits);
        int count = 0;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (bits[index] !== 1'b0 && bits[index] !== 1'b1)
                count++;
        return count;
    endfunction

    always @(negedge clk) begin
        if (checking) begin
            int count;
            count = unknown_bits({wide_alarm, wide_ready, wide_rst, wide_en, wide_rng, wide_count,
                                  quick_alarm, quick_ready, quick_rst, quick_en, quick_rng,
                                  quick_count});
            if (count > 0)
                $display("%0d output bits unknown at %0.1f ns", count, $realtime);
            unknown_outputs += count;
            checked_cycles++;
        end
    end

    // RANDOM INPUTS
    // FLAG changes off the clock grid, at any tenth of a nanosecond.
    always begin
        #(0.1 * (1 + {$random(seed)} % 397));
        if (rst_n !== 1'bx)
            flag = $random(seed);
    end

    task automatic random_requests();
        if ({$random(seed)} % 40 == 0)
            en_req = $random(seed);
        if ({$random(seed)} % 40 == 0)
            rng_req = $random(seed);
        alarm_clear = ({$random(seed)} % 200 == 0);
    endtask

    // SEQUENCE
    initial begin
        rst_n = 1'bx;
        en_req = 1'bx;
        rng_req = 1'bx;
        alarm_clear = 1'bx;
        flag = 1'bx;
        repeat (UNKNOWN_CYCLES) @(negedge clk);

        rst_n = $random(seed);
        en_req = $random(seed);
        rng_req = $random(seed);
        alarm_clear = $random(seed);
        flag = $random(seed);
        repeat (RANDOM_CYCLES) begin
            @(negedge clk);
            random_requests();
        end

        #1.3;
        rst_n = 1'b0;
        checking = 1'b1;
        repeat (RESET_CYCLES) begin
            @(negedge clk);
            random_requests();
        end
        rst_n = 1'b1;

        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(negedge clk);
            random_requests();
            if (cycle == SECOND_RESET_CYCLE) begin
                #2.7;
                rst_n = 1'b0;
                #(3 * PERIOD_NS);
                rst_n = 1'b1;
            end
        end

        finished = 1'b1;
        $finish(0);
    end

    // Cycles that were never checked count as unknown on every output bit.
    final begin
        if (!finished) begin
            $display("reset test stopped after %0d checked cycles", checked_cycles);
            unknown_outputs += (RESET_CYCLES + RUN_CYCLES - checked_cycles) * OUTPUT_BITS;
        end
        $display("unknown_outputs = %0d", unknown_outputs);
    end

endmodule

`timescale 1ns/1ps

module ringwell_ctrl_tb;

    localparam int POR_CYCLES = 6000;
    localparam int HOLD_CYCLES = 7;
    localparam int REARM_CYCLES = 6;
    localparam int PULSE_CYCLES = 1;
    localparam int NARROW_WIDTH = 3;
    localparam int NARROW_FULL = (1 << NARROW_WIDTH) - 1;
    localparam real PERIOD_NS = 10.0;
    localparam real EDGE_NS = 5.0;          // first rising edge of clk
    localparam int SETTLE_CYCLES = REARM_CYCLES + PULSE_CYCLES + 12;
    localparam int SETTING_CYCLES = HOLD_CYCLES + 12;
    localparam real LIMIT_NS = 200000.0;

    logic clk = 1'b0;
    logic rst_n;
    logic en_req = 1'b1;
    logic rng_req = 1'b0;
    logic alarm_clear = 1'b0;
    logic alarm;
    logic [7:0] strike_count;
    logic ready;
    logic flag;
    logic sensor_rst;
    logic sensor_en;
    logic sensor_rng;

    logic narrow_alarm;
    logic [NARROW_WIDTH-1:0] narrow_count;
    logic narrow_ready;
    logic narrow_flag;
    logic narrow_rst;
    logic narrow_en;
    logic narrow_rng;

    int failures = 0;
    bit finished = 1'b0;
    string phase = "power-on";

    always #(PERIOD_NS / 2.0) clk = !clk;

    // DEVICES
    ringwell_ctrl #(
        .POR_CYCLES(POR_CYCLES), .HOLD_CYCLES(HOLD_CYCLES), .REARM_CYCLES(REARM_CYCLES),
        .PULSE_CYCLES(PULSE_CYCLES), .COUNT_WIDTH(8)
    ) dut (
        .clk(clk), .rst_n(rst_n), .en_req(en_req), .rng_req(rng_req), .alarm_clear(alarm_clear),
        .alarm(alarm), .strike_count(strike_count), .ready(ready), .flag(flag),
        .sensor_rst(sensor_rst), .sensor_en(sensor_en), .sensor_rng(sensor_rng)
    );

    ringwell_sensor_pins pins (.rst(sensor_rst), .en(sensor_en), .rng(sensor_rng), .flag(flag));

    ringwell_ctrl #(.COUNT_WIDTH(NARROW_WIDTH)) narrow (
        .clk(clk), .rst_n(rst_n), .en_req(1'b1), .rng_req(1'b0), .alarm_clear(1'b0),
        .alarm(narrow_alarm), .strike_count(narrow_count), .ready(narrow_ready), .flag(narrow_flag),
        .sensor_rst(narrow_rst), .sensor_en(narrow_en), .sensor_rng(narrow_rng)
    );

    ringwell_sensor_pins narrow_pins (.rst(narrow_rst), .en(narrow_en), .rng(narrow_rng),
                                     .flag(narrow_flag));

    // PIN EVENTS
    int rst_rises = 0;
    real rst_rise_ns = 0.0;
    real rst_fall_ns = 0.0;
    real flag_rise_ns = 0.0;
    real setting_ns = 0.0;

    always @(posedge sensor_rst) begin
        rst_rises++;
        rst_rise_ns = $realtime;
    end

    always @(negedge sensor_rst)
        rst_fall_ns = $realtime;

    always @(posedge flag)
        flag_rise_ns = $realtime;

    always @(sensor_en or sensor_rng)
        setting_ns = $realtime;

    // CHECKS
    task automatic check(input bit condition, input string text);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f ns, %s: %s", $realtime, phase, text);
        end
    endtask

    task automatic wait_ready(input int cycles);
        int count = 0;
        while (ready !== 1'b1 && count < cycles) begin
            @(negedge clk);
            count++;
        end
        check(ready === 1'b1, $sformatf("ready not back within %0d cycles", cycles));
    endtask

    // One strike and the whole re-arm after it. A counted strike gives exactly one FLAG rise,
    // one re-arm pulse of RST and one count.
    task automatic strike_and_settle(input real charge_fc, input bit counted);
        int count_before = strike_count;
        int pulses_before = rst_rises;
        int rises_before = pins.flag_rises;
        int added = counted ? 1 : 0;
        pins.strike(charge_fc, $realtime + 2.0);
        repeat (SETTLE_CYCLES) @(negedge clk);
        check(strike_count == count_before + added,
              $sformatf("count %0d, expected %0d", strike_count, count_before + added));
        check(pins.flag_rises - rises_before == added,
              $sformatf("%0d FLAG rises, expected %0d", pins.flag_rises - rises_before, added));
        check(rst_rises - pulses_before == added,
              $sformatf("%0d RST pulses, expected %0d", rst_rises - pulses_before, added));
        if (counted) begin
            check(alarm === 1'b1, "alarm not set");
            check_rearm();
        end
        check(flag === 1'b0, "FLAG still high");
        wait_ready(1);
    endtask

    function automatic bit near(input real value, input real target);
        return value > target - 0.01 && value < target + 0.01;
    endfunction

    // The pulse starts REARM_CYCLES + 2 cycles after the first edge that samples FLAG: two
    // synchroniser flops, then one cycle in which the controller sees the flag.
    task automatic check_rearm();
        real edges = $floor((flag_rise_ns - EDGE_NS) / PERIOD_NS) + 1.0;
        real wait_ns = rst_rise_ns - (EDGE_NS + edges * PERIOD_NS);
        real width_ns = rst_fall_ns - rst_rise_ns;
        check(near(wait_ns, (REARM_CYCLES + 2) * PERIOD_NS),
              $sformatf("re-arm pulse %0.3f ns after the first edge past FLAG", wait_ns));
        check(near(width_ns, PULSE_CYCLES * PERIOD_NS),
              $sformatf("re-arm pulse %0.3f ns wide", width_ns));
    endtask

    // A setting request while armed raises RST, changes the pin a cycle later and holds RST for
    // HOLD_CYCLES after it.
    task automatic check_setting_change(input logic want_en, input logic want_rng);
        int pulses_before = rst_rises;
        @(negedge clk);
        en_req = want_en;
        rng_req = want_rng;
        #0.1;
        check(ready === 1'b0, "ready still high with a new request");
        repeat (SETTING_CYCLES) @(negedge clk);
        check(rst_rises - pulses_before == 1,
              $sformatf("%0d RST pulses for one change", rst_rises - pulses_before));
        check(sensor_en === want_en && sensor_rng === want_rng,
              $sformatf("pins EN %b RNG %b, requested %b %b",
                        sensor_en, sensor_rng, want_en, want_rng));
        check(setting_ns - rst_rise_ns >= PERIOD_NS - 0.01,
              $sformatf("setting changed %0.3f ns after RST rose", setting_ns - rst_rise_ns));
        check(rst_fall_ns - setting_ns >= HOLD_CYCLES * PERIOD_NS - 0.01,
              $sformatf("RST released %0.3f ns after the change", rst_fall_ns - setting_ns));
        wait_ready(1);
    endtask

    // READY
    // Once armed, ready must never be high in reset, with settings other than the requested
    // ones, or with a FLAG the controller has had time to see. The values are taken at the
    // rising edge, before the controller updates and after the bench has set its requests.
    bit armed_once = 1'b0;
    int flag_cycles = 0;

    always @(posedge clk) begin
        flag_cycles = (flag === 1'b1) ? flag_cycles + 1 : 0;
        if (armed_once && ready !== 1'b0) begin
            check(ready === 1'b1, "ready unknown");
            check(sensor_rst === 1'b0, "ready with RST high");
            check(sensor_en === en_req && sensor_rng === rng_req, "ready with other settings");
            check(flag_cycles <= 4, $sformatf("ready with FLAG high for %0d cycles", flag_cycles));
        end
    end

    // WATCHDOG
    initial begin
        #(LIMIT_NS);
        $display("watchdog: simulation reached %0.0f ns in phase %s", LIMIT_NS, phase);
        $finish(0);
    end

    // SEQUENCE
    real release_ns;
    real threshold_0;
    real threshold_1;
    int count_before;
    int pulses_before;
    int rises_before;

    initial begin
        rst_n = 1'b0;
        #0.1;
        threshold_0 = pins.threshold_fc[0];
        threshold_1 = pins.threshold_fc[1];
        check(sensor_rst === 1'b1 && sensor_en === 1'b0 && alarm === 1'b0 && ready === 1'b0,
              "pins not in reset with rst_n low");

        // POWER-ON
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        release_ns = $realtime;
        wait_ready(POR_CYCLES + 30);
        check(rst_fall_ns - release_ns >= POR_CYCLES * PERIOD_NS,
              $sformatf("power-on RST released %0.3f ns after rst_n", rst_fall_ns - release_ns));
        armed_once = 1'b1;
        check(sensor_en === 1'b1 && sensor_rng === 1'b0, "pins not at the requested settings");
        check(alarm === 1'b0 && strike_count == 0, "alarm or count set after power-on");
        check(narrow_ready === 1'b1, "second controller not ready");

        // RANGE 0 STRIKES
        phase = "range 0 strikes";
        strike_and_settle(2.0 * threshold_0, 1'b1);
        strike_and_settle(threshold_0, 1'b1);
        strike_and_settle(0.9 * threshold_0, 1'b0);
        strike_and_settle(0.2 * threshold_0, 1'b0);
        repeat (20) @(negedge clk);
        check(strike_count == 2, "count moved with no strike");

        // RANGE CHANGE
        phase = "range change";
        check_setting_change(1'b1, 1'b1);

        // RANGE 1 STRIKES
        phase = "range 1 strikes";
        strike_and_settle(1.5 * threshold_1, 1'b1);
        strike_and_settle(threshold_1, 1'b1);
        strike_and_settle(0.9 * threshold_1, 1'b0);
        if (threshold_0 < 0.9 * threshold_1)
            strike_and_settle(0.5 * (threshold_0 + 0.9 * threshold_1), 1'b0);
        check(strike_count == 4, $sformatf("count %0d after the range 1 strikes", strike_count));

        // TWO STRIKES TOGETHER
        // Both land while FLAG is high, so they make one count and one re-arm.
        phase = "two strikes together";
        count_before = strike_count;
        pulses_before = rst_rises;
        fork
            pins.strike(1.5 * threshold_1, $realtime + 2.0);
            pins.strike(1.5 * threshold_1, $realtime + 5.0);
        join
        repeat (SETTLE_CYCLES) @(negedge clk);
        check(strike_count == count_before + 1, $sformatf("count %0d, expected %0d",
                                                           strike_count, count_before + 1));
        check(rst_rises - pulses_before == 1, "not exactly one re-arm pulse");
        wait_ready(1);

        // STRIKES DURING BLANKING
        // The FLAG of a strike just after the re-arm must be counted once after the blanking,
        // and the cleared FLAG still in the synchroniser must not be counted again.
        phase = "strikes during blanking";
        for (int offset = 0; offset < 2; offset++) begin
            count_before = strike_count;
            pulses_before = rst_rises;
            rises_before = pins.flag_rises;
            pins.strike(1.5 * threshold_1, $realtime + 2.0);
            @(negedge sensor_rst);
            pins.strike(1.5 * threshold_1, $realtime + 1.0 + offset * PERIOD_NS);
            repeat (2 * SETTLE_CYCLES) @(negedge clk);
            check(pins.flag_rises - rises_before == 2, "second strike did not raise FLAG");
            check(strike_count == count_before + 2,
                  $sformatf("count %0d, expected %0d", strike_count, count_before + 2));
            check(rst_rises - pulses_before == 2,
                  $sformatf("%0d re-arm pulses, expected 2", rst_rises - pulses_before));
            wait_ready(1);
        end

        // STRIKE AS A SETTING CHANGE STARTS
        // FLAG rises half a cycle before the edge that raises RST for the new range. The
        // controller leaves ARMED on a flag sample taken before that, and the strike reaches the
        // synchroniser output only after RST has cleared FLAG.
        phase = "strike at a setting change";
        count_before = strike_count;
        @(negedge clk);
        fork
            pins.strike(1.5 * threshold_1, $realtime + PERIOD_NS - pins.flag_delay_ns[1]);
            begin
                @(negedge clk);
                rng_req = 1'b0;
            end
        join
        repeat (SETTING_CYCLES) @(negedge clk);
        check(strike_count == count_before + 1,
              $sformatf("count %0d, expected %0d", strike_count, count_before + 1));
        check(sensor_rng === 1'b0, "range not back to 0");
        wait_ready(1);

        // EN CHANGE
        phase = "EN change";
        check_setting_change(1'b0, 1'b0);
        count_before = strike_count;
        pins.strike(4.0 * threshold_0, $realtime + 2.0);
        repeat (SETTLE_CYCLES) @(negedge clk);
        check(flag === 1'b0 && strike_count == count_before, "strike counted with EN low");
        check(ready === 1'b1, "not ready with EN low");
        check_setting_change(1'b1, 1'b0);
        strike_and_settle(2.0 * threshold_0, 1'b1);

        // REQUEST DURING THE HOLD
        // The second request restarts the hold, and both go out under one RST pulse.
        phase = "request during the hold";
        pulses_before = rst_rises;
        @(negedge clk);
        rng_req = 1'b1;
        repeat (3) @(negedge clk);
        check(sensor_rst === 1'b1 && sensor_rng === 1'b1, "first request not applied");
        en_req = 1'b0;
        repeat (SETTING_CYCLES) @(negedge clk);
        check(rst_rises - pulses_before == 1,
              $sformatf("%0d RST pulses for two requests", rst_rises - pulses_before));
        check(sensor_en === 1'b0 && sensor_rng === 1'b1, "second request not applied");
        check(rst_fall_ns - setting_ns >= HOLD_CYCLES * PERIOD_NS - 0.01,
              $sformatf("RST released %0.3f ns after the last change", rst_fall_ns - setting_ns));
        wait_ready(1);
        check_setting_change(1'b1, 1'b0);

        // REQUEST DURING THE RE-ARM WAIT
        // The request waits for the re-arm pulse and extends it into a hold.
        phase = "request during the re-arm wait";
        count_before = strike_count;
        pulses_before = rst_rises;
        pins.strike(2.0 * threshold_0, $realtime + 2.0);
        repeat (4) @(negedge clk);
        check(flag === 1'b1 && sensor_rst === 1'b0, "not waiting after the strike");
        rng_req = 1'b1;
        repeat (SETTLE_CYCLES + SETTING_CYCLES) @(negedge clk);
        check(strike_count == count_before + 1,
              $sformatf("count %0d, expected %0d", strike_count, count_before + 1));
        check(rst_rises - pulses_before == 1,
              $sformatf("%0d RST pulses for a strike and a request", rst_rises - pulses_before));
        check(sensor_rng === 1'b1, "request not applied");
        check(rst_fall_ns - setting_ns >= HOLD_CYCLES * PERIOD_NS - 0.01,
              $sformatf("RST released %0.3f ns after the change", rst_fall_ns - setting_ns));
        wait_ready(1);
        check_setting_change(1'b1, 1'b0);

        // ALARM CLEAR
        phase = "alarm clear";
        @(negedge clk);
        alarm_clear = 1'b1;
        @(negedge clk);
        alarm_clear = 1'b0;
        check(alarm === 1'b0 && strike_count == 0, "alarm or count not cleared");
        repeat (5) @(negedge clk);
        check(alarm === 1'b0 && strike_count == 0, "alarm or count set again after clear");
        strike_and_settle(2.0 * threshold_0, 1'b1);
        check(strike_count == 1, "count not 1 after the clear");

        // SATURATION
        phase = "saturation";
        for (int number = 1; number <= 9; number++) begin
            narrow_pins.strike(2.0 * threshold_0, $realtime + 2.0);
            repeat (SETTLE_CYCLES) @(negedge clk);
            check(narrow_count == ((number < NARROW_FULL) ? number : NARROW_FULL),
                  $sformatf("saturating count %0d after %0d strikes", narrow_count, number));
            check(narrow_alarm === 1'b1 && narrow_ready === 1'b1, "second controller not re-armed");
        end

        phase = "end";
        finished = 1'b1;
        $finish(0);
    end

    final begin
        if (!finished) begin
            failures++;
            $display("FAIL: bench stopped in phase %s", phase);
        end
        failures += pins.violations + narrow_pins.violations;
        $display("failures = %0d", failures);
    end

endmodule

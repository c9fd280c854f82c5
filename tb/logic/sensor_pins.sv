`timescale 1ns/1ps

module ringwell_sensor_pins (
    input  logic rst,
    input  logic en,
    input  logic rng,
    output logic flag
);

    // PIN RULES
    localparam real POWER_ON_NS = 60000.0;
    localparam real SETTING_HOLD_NS = 60.0;
    localparam real PULSE_MIN_NS = 2.0;
    localparam real TAU_MULTIPLE = 3.0;

    real flag_delay_ns [0:1];
    real threshold_fc [0:1];
    real tie_tau_ns [0:1];
    real clear_ns;
    real rearm_ns;

    int violations = 0;
    int flag_rises = 0;
    int strikes = 0;

    logic latched = 1'b0;
    real rise_ns = 0.0;                 // last rising edge of RST
    real setting_ns = -1.0e9;           // last change of EN or RNG
    real raised_until_ns = -1.0e9;      // end of the 3 tau after the last strike
    logic prev_rst = 1'bx;
    logic prev_en = 1'bx;
    logic prev_rng = 1'bx;
    int flip_sequence = 0;
    int flip_request;
    int clear_sequence = 0;
    int clear_request;

    assign flag = latched && (en === 1'b1);

    task automatic violation(input string text);
        violations++;
        $display("pin rule broken at %0.3f ns: %s", $realtime, text);
    endtask

    // TIMING PLUSARGS
    task automatic read_value(input string name, output real value);
        string format;
        format = {name, "=%f"};
        if (!$value$plusargs(format, value)) begin
            value = 1.0;
            violation({"plusarg ", name, " missing"});
        end else if (!(value > 0.0)) begin
            violation({"plusarg ", name, " not positive"});
        end
    endtask

    initial begin
        read_value("flag_delay_ns_0", flag_delay_ns[0]);
        read_value("flag_delay_ns_1", flag_delay_ns[1]);
        read_value("threshold_fc_0", threshold_fc[0]);
        read_value("threshold_fc_1", threshold_fc[1]);
        read_value("tie_tau_ns_0", tie_tau_ns[0]);
        read_value("tie_tau_ns_1", tie_tau_ns[1]);
        read_value("clear_ns", clear_ns);
        read_value("rearm_ns", rearm_ns);
    end

    function automatic int range_in_use();
        return (rng === 1'b1) ? 1 : 0;
    endfunction

    function automatic bit armed();
        return rst === 1'b0 && en === 1'b1 && $realtime >= rise_ns + rearm_ns;
    endfunction

    // The tails re-arm rearm_ns after RST rises, so a release before then arms only at that time.
    function automatic real arming_ns();
        return ($realtime > rise_ns + rearm_ns) ? $realtime : rise_ns + rearm_ns;
    endfunction

    // Each request carries its own number, so overlapping requests all arrive.
    task automatic request_flip(input real at_ns);
        flip_sequence++;
        flip_request <= #(at_ns - $realtime) flip_sequence;
    endtask

    always @(flip_request)
        if (armed())
            latched = 1'b1;

    always @(clear_request)
        latched = 1'b0;

    always @(posedge flag)
        flag_rises++;

    // STRIKES
    task automatic strike(input real charge_fc, input real at_ns);
        int range;
        if (at_ns > $realtime)
            #(at_ns - $realtime);
        range = range_in_use();
        strikes++;
        // Only a strike at or above the threshold can re-flag, so only such a strike starts the
        // 3 tau that must pass before RST is released.
        if (charge_fc >= threshold_fc[range]) begin
            if ($realtime + TAU_MULTIPLE * tie_tau_ns[range] > raised_until_ns)
                raised_until_ns = $realtime + TAU_MULTIPLE * tie_tau_ns[range];
            if (rst === 1'b0 && en === 1'b1)
                request_flip(arming_ns() + flag_delay_ns[range]);
        end
    endtask

    // RST
    always @(rst) begin
        if (rst === 1'b1) begin
            rise_ns = $realtime;
            clear_sequence++;
            clear_request <= #(clear_ns) clear_sequence;
        end else if (rst === 1'b0) begin
            if ($realtime < POWER_ON_NS)
                violation($sformatf("RST low %0.3f ns after power-on, %0.0f ns needed",
                                    $realtime, POWER_ON_NS));
            if (prev_rst === 1'b1 && $realtime - rise_ns < PULSE_MIN_NS)
                violation($sformatf("RST pulse of %0.3f ns, %0.1f ns needed",
                                    $realtime - rise_ns, PULSE_MIN_NS));
            if ($realtime - setting_ns < SETTING_HOLD_NS)
                violation($sformatf("RST released %0.3f ns after a setting change, %0.0f ns needed",
                                    $realtime - setting_ns, SETTING_HOLD_NS));
            if ($realtime < raised_until_ns) begin
                violation($sformatf("RST released %0.3f ns before the well has decayed for 3 tau",
                                    raised_until_ns - $realtime));
                if (en === 1'b1 && arming_ns() < raised_until_ns)
                    request_flip(arming_ns() + flag_delay_ns[range_in_use()]);
            end
        end else if ($realtime > 0.0) begin
            violation("RST unknown");
        end
        prev_rst = rst;
    end

    // SETTINGS
    // A setting that changes in the same instant as RST rises is not held in reset, whichever
    // of the two events the simulator takes first.
    task automatic setting_changed(input string name, input logic previous, input logic value);
        if (value !== 1'b0 && value !== 1'b1) begin
            if ($realtime > 0.0)
                violation({name, " unknown"});
        end else if (previous === 1'b0 || previous === 1'b1) begin
            if (previous !== value) begin
                if (rst !== 1'b1 || rise_ns == $realtime)
                    violation({name, " changed while RST low"});
                setting_ns = $realtime;
            end
        end
    endtask

    always @(en) begin
        setting_changed("EN", prev_en, en);
        if (en !== 1'b1)
            latched = 1'b0;
        prev_en = en;
    end

    always @(rng) begin
        setting_changed("RNG", prev_rng, rng);
        prev_rng = rng;
    end

endmodule

// Loop model

`timescale 1ns / 1fs

module loop_model (
    input logic       reference,
    input logic       rst_n,
    input logic [1:0] strap_band,
    input logic       strap_override,
    input logic       power_on,
    input real        period
);
    import model_parameters::*;

    // Design values of the correction circuit's steering one-shot and count
    localparam real STEER_WIDTH = 0.5;
    localparam int  STEER_PERIODS = 64;

    real        vctrl;
    real        leakage = 0.0;
    real        delay_scale = 1.0;
    logic       halt = 1'b0;
    real        steer_charge = 0.0;
    real        steer_capacitance = STEER_CAPACITANCE;
    int         steer_periods = STEER_PERIODS;
    real        step_threshold_up = STEP_UP;
    real        step_threshold_down = STEP_DOWN;
    real        step_lag = STEP_LAG;
    logic       step_sign = STEP_SIGN;
    logic [8:1] strike = '0;
    logic [8:1] strike_level = '0;

    logic [8:0] tap;
    logic [1:0] band;
    logic       up, down, freeze, preset, start, sel_enable, locked, cal_fail;
    wire        hold, late;
    logic       v_low, s_low, s_high, v_high, present, clk_div;
    logic       ph0, use_ref, early, ref_miss, switched;
    logic       steer_up, steer_down, step_up, step_down, step_up_raw, step_down_raw;
    logic [7:0] reg_rdata;
    logic       start_retimed = 1'b0;
    logic       line_in;

    // Gate the line input with start retimed on the falling reference edge,
    // so the line, the detector and the selector all begin on one whole pulse.
    always @(negedge reference or posedge power_on)
        if (power_on) start_retimed <= 1'b0;
        else start_retimed <= start;

    assign line_in = reference && start_retimed;

    delay_line_model line (
        .line_in, .vctrl, .delay_scale, .halt, .band, .strike, .strike_level, .tap
    );

    phase_detector_model #(.MIN_PULSE(MIN_PULSE)) detector (
        .reference(tap[0]), .feedback(ph0), .start(start_retimed), .hold, .sel_enable, .up, .down
    );

    pump_filter_model pump (
        .up, .down, .hold, .freeze, .preset, .v_low, .v_high,
        .steer_up, .steer_down, .steer_charge, .steer_capacitance, .leakage, .vctrl
    );

    step_detector_model step_detector (
        .vctrl, .preset, .threshold_up(step_threshold_up), .threshold_down(step_threshold_down), .lag(step_lag),
        .step_up(step_up_raw), .step_down(step_down_raw)
    );

    window_comparator_model window (.vctrl, .v_low, .s_low, .s_high, .v_high);

    correction_model #(
        .WINDOW_EARLY(WINDOW_EARLY), .WINDOW_LATE(WINDOW_LATE), .EARLY_DELAY(EARLY_DELAY),
        .LATE_DELAY(LATE_DELAY), .STEER_WIDTH(STEER_WIDTH)
    ) correction (
        .reference(tap[0]), .tap, .sel_enable, .steer_periods, .step_up, .step_down, .step_sign, .clear(power_on),
        .ph0, .use_ref, .hold, .early, .late, .ref_miss, .switched, .steer_up, .steer_down
    );

    // A threshold of 0 means the circuit has no step detector.
    assign step_up = step_threshold_up > 0.0 && step_up_raw;
    assign step_down = step_threshold_down > 0.0 && step_down_raw;

    // Print the values that the scenarios read from the package
    initial begin
        #0.001;
        $display("parameter CORNER = %s", CORNER);
        $display("parameter LEAKAGE_HOT = %0.9g", LEAKAGE_HOT);
        $display("parameter FAIL_LOW_MHZ = %0.9g", FAIL_LOW_MHZ);
        $display("parameter FAIL_HIGH_MHZ = %0.9g", FAIL_HIGH_MHZ);
    end

    // Override the steering and step detector for sizing runs
    initial begin : overrides
        real value;
        if ($value$plusargs("steer_fc=%f", value)) begin
            steer_charge = value * 1.0e-15;
            steer_capacitance = 0.0;
        end
        if ($value$plusargs("packet_ff=%f", value))
            steer_capacitance = value * 1.0e-15;
        if ($value$plusargs("steer_periods=%d", steer_periods))
            ;
        if ($value$plusargs("step_mv=%f", value)) begin
            step_threshold_up = value * 1.0e-3;
            step_threshold_down = value * 1.0e-3;
        end
        if ($value$plusargs("step_up_mv=%f", value))
            step_threshold_up = value * 1.0e-3;
        if ($value$plusargs("step_down_mv=%f", value))
            step_threshold_down = value * 1.0e-3;
        if ($value$plusargs("step_lag_ns=%f", value))
            step_lag = value;
        if ($test$plusargs("step_sign"))
            step_sign = 1'b1;
    end

    // Two independent activity detectors, as in the circuit. The logic takes a
    // loss only when both are low, and present is their union as the logic sees it.
    logic present_a, present_b;

    activity_model activity_a (.reference, .present(present_a));
    activity_model activity_b (.reference, .present(present_b));

    assign present = present_a || present_b;

    divider_model divider (.reference, .rst_n, .clk_div);

    llatik_logic control (
        .clk_div, .rst_n,
        .v_low, .v_high, .s_low, .s_high, .present_a, .present_b,
        .early, .late, .hold, .ref_miss, .switched,
        .strap_band, .strap_override,
        .reg_addr(2'd0), .reg_wdata(8'd0), .reg_write(1'b0),
        .band, .preset, .start, .freeze, .sel_enable, .locked, .cal_fail, .reg_rdata
    );

    // Assertions
    int  assertion_failures = 0;
    int  pulse_failures = 0;
    int  selector_failures = 0;
    int  slot_failures = 0;
    real last_ph0_edge = 0.0;
    int  short_pulses_searching = 0;
    bit  in_use_at_last_edge = 1'b0;
    bit  long_counted = 1'b0;

    task automatic fail(input string message);
        assertion_failures++;
        if (assertion_failures <= 20)
            $display("assertion failed at %0.3f ns: %s", $realtime, message);
    endtask

    always @(posedge power_on) begin
        last_ph0_edge = $realtime;
        in_use_at_last_edge = 1'b0;
    end

    // No ph0 pulse, high or low, under 40% or over 60% of the period while the
    // clock is in use. Short pulses during the search are counted apart, because
    // the preset sweeps the line through its whole range and nothing uses ph0
    // before lock. A long pulse counts once, when it passes 60% in use or when it
    // ends in use.
    task automatic watch_pulse(input real edge_time);
        #(0.6 * period);
        if (!power_on && last_ph0_edge == edge_time && !long_counted && (locked || use_ref)) begin
            long_counted = 1'b1;
            pulse_failures++;
            fail($sformatf("ph0 %s past 60%% of the period %0.3f ns", level(ph0), period));
        end
    endtask

    function automatic string level(input logic high);
        string name;
        if (high)
            name = "high";
        else
            name = "low";
        return name;
    endfunction

    always @(ph0) begin
        if (!power_on && $realtime - last_ph0_edge < 0.4 * period) begin
            if (locked || use_ref || in_use_at_last_edge) begin
                pulse_failures++;
                fail($sformatf("ph0 %s pulse of %0.3f ns, period %0.3f ns", level(!ph0),
                               $realtime - last_ph0_edge, period));
            end else
                short_pulses_searching++;
        end else if (!power_on && $realtime - last_ph0_edge > 0.6 * period) begin
            if (long_counted) begin
                if (assertion_failures <= 20)
                    $display("  the %s pulse ended after %0.3f ns", level(!ph0), $realtime - last_ph0_edge);
            end else if (locked || use_ref) begin
                pulse_failures++;
                fail($sformatf("ph0 %s pulse of %0.3f ns, period %0.3f ns", level(!ph0),
                               $realtime - last_ph0_edge, period));
            end
        end
        last_ph0_edge = $realtime;
        in_use_at_last_edge = locked || use_ref;
        long_counted = 1'b0;
        fork
            watch_pulse($realtime);
        join_none
    end

    // Each reference edge that the selector passes owns the slot of half a period
    // either side of it, which must hold exactly one ph0 rise. The selector passes
    // an edge when it is on the reference a quarter period after it, which takes
    // in a late request. A reference edge that fails to come while the selector
    // passes the reference leaves its slot empty, until present falls.
    real ph0_rises [0:7];
    int  ph0_rise_count = 0;
    real last_reference_rise = -1.0e9;

    initial
        for (int i = 0; i < 8; i++)
            ph0_rises[i] = -1.0e9;

    always @(posedge ph0) begin
        ph0_rises[ph0_rise_count % 8] = $realtime;
        ph0_rise_count++;
    end

    function automatic int rises_in_slot(input real centre);
        int count = 0;
        for (int i = 0; i < 8; i++)
            if (ph0_rises[i] > centre - period / 2.0 && ph0_rises[i] <= centre + period / 2.0)
                count++;
        return count;
    endfunction

    task automatic check_slots(input real edge_time);
        real centre;
        int  found;
        centre = edge_time;
        #(period / 4.0);
        while (!power_on && use_ref) begin
            #(period / 4.0);
            found = rises_in_slot(centre);
            if (found != 1) begin
                slot_failures++;
                if (centre == edge_time)
                    fail($sformatf("%0d ph0 rises in the slot of the reference edge at %0.3f ns", found, centre));
                else
                    fail($sformatf("%0d ph0 rises in the slot of a missing reference edge at %0.3f ns",
                                   found, centre));
            end
            #(0.75 * period);
            if (last_reference_rise > centre || !present)
                break;
            centre += period;
        end
    endtask

    always @(posedge reference) begin
        last_reference_rise = $realtime;
        fork
            check_slots($realtime);
        join_none
    end

    // The selector passes the reference only while locked and present. Present is
    // read as it falls and as the selector moves, because the reference edge that
    // reaches ph0 also sets it.
    always @(posedge ph0)
        if (use_ref && !locked) begin
            selector_failures++;
            fail("selector passed the reference while unlocked");
        end

    always @(negedge present)
        if (use_ref && !power_on) begin
            selector_failures++;
            fail("present fell while the selector passes the reference");
        end

    always @(posedge use_ref)
        if (!present && !power_on) begin
            selector_failures++;
            fail("selector moved to the reference while present is low");
        end
endmodule

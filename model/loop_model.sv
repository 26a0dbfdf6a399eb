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
        .reference(tap[0]), .feedback(ph0), .start(start_retimed), .hold, .up, .down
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

    activity_model activity (.reference, .present);

    divider_model divider (.reference, .rst_n, .clk_div);

    llatik_logic control (
        .clk_div, .rst_n,
        .v_low, .v_high, .s_low, .s_high, .present_a(present), .present_b(present),
        .early, .late, .hold, .ref_miss, .switched,
        .strap_band, .strap_override,
        .reg_addr(2'd0), .reg_wdata(8'd0), .reg_write(1'b0),
        .band, .preset, .start, .freeze, .sel_enable, .locked, .cal_fail, .reg_rdata
    );

    // Assertions
    int  assertion_failures = 0;
    int  pulse_failures = 0;
    int  selector_failures = 0;
    real last_ph0_edge = 0.0;
    int  short_pulses_searching = 0;
    bit  in_use_at_last_edge = 1'b0;

    task automatic fail(input string message);
        assertion_failures++;
        if (assertion_failures <= 20)
            $display("assertion failed at %0.3f ns: %s", $realtime, message);
    endtask

    always @(posedge power_on) begin
        last_ph0_edge = $realtime;
        in_use_at_last_edge = 1'b0;
    end

    // No ph0 pulse, high or low, under 40% of the period while the clock is in use.
    // Pulses during the search are counted apart, because the preset sweeps the
    // line through its whole range and nothing uses ph0 before lock.
    always @(ph0) begin
        if (!power_on && $realtime - last_ph0_edge < 0.4 * period) begin
            if (locked || use_ref || in_use_at_last_edge) begin
                pulse_failures++;
                fail($sformatf("ph0 %s pulse of %0.3f ns, period %0.3f ns", ph0 ? "low" : "high",
                               $realtime - last_ph0_edge, period));
            end else
                short_pulses_searching++;
        end
        last_ph0_edge = $realtime;
        in_use_at_last_edge = locked || use_ref;
    end

    // the selector passes the reference only while locked and present
    always @(posedge ph0)
        if (use_ref && (!locked || !present)) begin
            selector_failures++;
            fail($sformatf("selector passed the reference with locked %b, present %b", locked, present));
        end
endmodule

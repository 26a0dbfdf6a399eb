// Loop block models

`timescale 1ns / 1fs

// Line delay from the measured table
package line_table;
    import model_parameters::*;

    // delay of the whole line for one edge, 0 where no pulse passes
    function automatic real line_delay(input logic [1:0] band, input real vctrl, input logic rising);
        real low, high, share;
        int i;
        if (vctrl <= vctrl_point[0])
            return rising ? delay_rise[band][0] : delay_fall[band][0];
        if (vctrl >= vctrl_point[POINTS-1])
            return rising ? delay_rise[band][POINTS-1] : delay_fall[band][POINTS-1];
        i = 0;
        while (vctrl_point[i+1] < vctrl)
            i++;
        low  = rising ? delay_rise[band][i] : delay_fall[band][i];
        high = rising ? delay_rise[band][i+1] : delay_fall[band][i+1];
        if (low <= 0.0 || high <= 0.0)
            return 0.0;
        share = (vctrl - vctrl_point[i]) / (vctrl_point[i+1] - vctrl_point[i]);
        return low + share * (high - low);
    endfunction

    typedef enum int {UP, DOWN, PRESET} current_t;

    // pump and preset currents against vctrl, linear between points
    function automatic real pump_current(input current_t which, input real vctrl);
        real share, low, high;
        int i;
        if (vctrl <= vctrl_point[0]) begin
            i = 0;
            share = 0.0;
        end else if (vctrl >= vctrl_point[POINTS-1]) begin
            i = POINTS - 2;
            share = 1.0;
        end else begin
            i = 0;
            while (vctrl_point[i+1] < vctrl)
                i++;
            share = (vctrl - vctrl_point[i]) / (vctrl_point[i+1] - vctrl_point[i]);
        end
        case (which)
            UP:      begin low = pump_up[i];        high = pump_up[i+1];        end
            DOWN:    begin low = pump_down[i];      high = pump_down[i+1];      end
            default: begin low = preset_current[i]; high = preset_current[i+1]; end
        endcase
        return low + share * (high - low);
    endfunction
endpackage


// Eight-stage line
// Each stage passes an edge after an eighth of the line delay taken at the
// moment the edge reaches it. A strike overrides one tap for a while, and the
// stages after it follow the overridden level. While halt is high no stage
// passes a new edge, as below the stop voltage.
module delay_line_model (
    input  logic       line_in,
    input  real        vctrl,
    input  real        delay_scale,
    input  logic       halt,
    input  logic [1:0] band,
    input  logic [8:1] strike,
    input  logic [8:1] strike_level,
    output logic [8:0] tap
);
    import model_parameters::*;
    import line_table::*;

    logic [8:1] free = '0;

    assign tap[0] = line_in;

    // Print the table as the stages read it
    initial begin
        #0.001;
        $display("parameter POINTS = %0d", POINTS);
        for (int i = 0; i < POINTS; i++)
            $display("parameter vctrl_point[%0d] = %0.9g", i, vctrl_point[i]);
        for (int b = 0; b < 4; b++)
            for (int i = 0; i < POINTS; i++) begin
                $display("parameter delay_rise[%0d][%0d] = %0.9g", b, i, delay_rise[b][i]);
                $display("parameter delay_fall[%0d][%0d] = %0.9g", b, i, delay_fall[b][i]);
            end
    end

    for (genvar k = 1; k <= 8; k++) begin : stage
        assign tap[k] = strike[k] ? strike_level[k] : free[k];

        // An edge still inside a stage when halt rises never leaves it, and a
        // stage that restarts settles to its input's level.
        task automatic pass(input logic level, input real delay);
            #(delay);
            if (!halt)
                free[k] <= level;
        endtask

        always @(tap[k-1] or negedge halt) begin : propagate
            real delay;
            delay = delay_scale * line_delay(band, vctrl, tap[k-1]) / 8.0;
            if (delay > 0.0 && !halt)
                fork
                    pass(tap[k-1], delay);
                join_none
        end
    end
endmodule


// Phase-frequency detector
// The first reference edge after start arms it and sets neither flop. Both
// flops leave reset ARM_DELAY later, so with the line emptied before start
// the first feedback edge they take is the line's copy of the arming edge.
// A hold outside the run state clears the arming too, because a hold in the
// search can end on a reference edge, which would pair a short line with its
// own reference edge. In the run state a hold keeps the arming, because ph0
// is near the reference there and a new arming would pair it a period late.
module phase_detector_model #(
    parameter real MIN_PULSE = 0.0,
    parameter real ARM_DELAY = 0.3
) (
    input  logic reference,
    input  logic feedback,
    input  logic start,
    input  logic hold,
    input  logic sel_enable,
    output logic up,
    output logic down
);
    logic armed = 1'b0;
    logic arming = 1'b0;
    logic clear_arming;

    assign clear_arming = !start || (hold && !sel_enable);

    initial begin
        up = 1'b0;
        down = 1'b0;
        #0.001;
        $display("parameter MIN_PULSE = %0.9g", MIN_PULSE);
        $display("design ARM_DELAY = %0.9g", ARM_DELAY);
    end

    // arm on a reference edge
    always @(posedge reference)
        if (!clear_arming && !armed && !arming) begin
            arming = 1'b1;
            #(ARM_DELAY);
            armed = !clear_arming;
            arming = 1'b0;
        end

    always @(posedge feedback)
        if (start && !hold && armed)
            down = 1'b1;

    always @(posedge reference)
        if (start && !hold && armed)
            up = 1'b1;

    // hold in reset and clear the arming
    always @(start, hold, clear_arming) begin
        if (clear_arming)
            armed = 1'b0;
        if (!start || hold) begin
            up = 1'b0;
            down = 1'b0;
        end
    end

    // clear both after the reset path delay
    always @(posedge (up && down)) begin
        #(MIN_PULSE);
        up = 1'b0;
        down = 1'b0;
    end
endmodule


// Charge pump and filter
// vctrl integrates piecewise-constant currents, updated at every input change
// and on a tick while a current flows.
module pump_filter_model (
    input  logic up,
    input  logic down,
    input  logic hold,
    input  logic freeze,
    input  logic preset,
    input  logic v_low,
    input  logic v_high,
    input  logic steer_up,
    input  logic steer_down,
    input  real  steer_charge,
    input  real  steer_capacitance,
    input  real  leakage,
    output real  vctrl
);
    import model_parameters::*;
    import line_table::*;

    real current = 0.0;
    real last = 0.0;

    initial vctrl = 0.0;

    // Print the currents and capacitances as the pump reads them
    initial begin
        #0.001;
        $display("parameter VDD = %0.9g", VDD);
        $display("parameter CAPACITANCE = %0.9g", CAPACITANCE);
        $display("parameter STEER_CAPACITANCE = %0.9g", steer_capacitance);
        for (int i = 0; i < POINTS; i++) begin
            $display("parameter pump_up[%0d] = %0.9g", i, pump_up[i]);
            $display("parameter pump_down[%0d] = %0.9g", i, pump_down[i]);
            $display("parameter preset_current[%0d] = %0.9g", i, preset_current[i]);
        end
    end

    function automatic real net_current();
        real total;
        total = leakage;
        if (!hold && !freeze) begin
            if (up && !v_high)
                total += pump_current(UP, vctrl);
            if (down && !v_low)
                total -= pump_current(DOWN, vctrl);
        end
        if (preset)
            total += pump_current(PRESET, vctrl);
        return total;
    endfunction

    task automatic update();
        vctrl = vctrl + current * ($realtime - last) * 1e-9 / CAPACITANCE;
        if (vctrl < 0.0)
            vctrl = 0.0;
        if (vctrl > VDD)
            vctrl = VDD;
        last = $realtime;
        current = net_current();
    endtask

    // add charge at once, as a strike on the filter does
    task automatic inject(input real charge);
        update();
        vctrl = vctrl + charge / CAPACITANCE;
        update();
    endtask

    // set vctrl, for a power-up or a bench that starts in lock
    task automatic set(input real level);
        update();
        vctrl = level;
        update();
    endtask

    always @(up, down, hold, freeze, preset, v_low, v_high, leakage)
        update();

    // Steer by one packet on each steering pulse, even while hold is high,
    // because steering runs while the selector passes the reference. The
    // clamps and freeze still stop it. A packet capacitor charged to a rail
    // shares its charge with vctrl; a fixed charge stands in for sizing runs.
    task automatic packet(input bit raise);
        real rail;
        update();
        rail = raise ? VDD : 0.0;
        if (steer_capacitance > 0.0)
            vctrl = (CAPACITANCE * vctrl + steer_capacitance * rail) / (CAPACITANCE + steer_capacitance);
        else
            vctrl = vctrl + (raise ? steer_charge : -steer_charge) / CAPACITANCE;
        update();
    endtask

    always @(posedge steer_up)
        if (!v_high && !freeze)
            packet(1'b1);

    always @(posedge steer_down)
        if (!v_low && !freeze)
            packet(1'b0);

    // Tick often enough that vctrl moves at most 5 mV between updates.
    always begin
        #(current == 0.0 ? 1.0 : step_time(current));
        update();
    end

    function automatic real step_time(input real flowing);
        real limit;
        limit = 0.005 * CAPACITANCE / (flowing < 0.0 ? -flowing : flowing) * 1.0e9;
        return limit < 0.02 ? 0.02 : (limit > 1.0 ? 1.0 : limit);
    endfunction
endmodule


// Window comparator
module window_comparator_model (
    input  real  vctrl,
    output logic v_low,
    output logic s_low,
    output logic s_high,
    output logic v_high
);
    import model_parameters::*;

    initial begin
        #0.001;
        $display("parameter V_LOW = %0.9g", V_LOW);
        $display("parameter S_LOW = %0.9g", S_LOW);
        $display("parameter S_HIGH = %0.9g", S_HIGH);
        $display("parameter V_HIGH = %0.9g", V_HIGH);
    end

    assign v_low  = vctrl < V_LOW;
    assign s_low  = vctrl < S_LOW;
    assign s_high = vctrl > S_HIGH;
    assign v_high = vctrl > V_HIGH;
endmodule


// Correction circuit
// Thirty-two samplers check every tap an eighth of a period after each edge
// and an eighth before the next, clocked by earlier taps as in the circuit.
// They take the late sampler's delay, because they are the same flop.
module correction_model #(
    parameter real WINDOW_EARLY = 0.09,
    parameter real WINDOW_LATE = 0.09,
    parameter real EARLY_DELAY = 0.08,
    parameter real LATE_DELAY = 0.08,
    parameter real LATE_LOOK = 0.2,
    parameter real STEER_WIDTH = 0.5
) (
    input  logic       reference,
    input  logic [8:0] tap,
    input  logic       sel_enable,
    input  int         steer_periods,
    input  logic       step_up,
    input  logic       step_down,
    input  logic       step_sign,
    input  logic       clear,
    output logic       ph0,
    output logic       use_ref,
    output logic       hold,
    output logic       early,
    output logic       late,
    output logic       ref_miss,
    output logic       switched,
    output logic       steer_up,
    output logic       steer_down
);
    logic [8:1] flag_a = '0, flag_b = '0, flag_c = '0, flag_d = '0;
    logic gap, early_w = 1'b0, late_w = 1'b0, stopped = 1'b0, gap_seen = 1'b0;
    logic clean, clean_last = 1'b0, both_low, agree;
    logic reference_delayed, reference_later, tap8_delayed;
    real  last_reference = -1.0e9, reference_period = 2.0;
    int   steer_count = 0;
    int   steer_sign = 0;
    logic step;

    assign step = step_up || step_down;

    // Print the timing as the samplers use it
    initial begin
        #0.001;
        $display("parameter WINDOW_EARLY = %0.9g", WINDOW_EARLY);
        $display("parameter WINDOW_LATE = %0.9g", WINDOW_LATE);
        $display("parameter EARLY_DELAY = %0.9g", EARLY_DELAY);
        $display("parameter LATE_DELAY = %0.9g", LATE_DELAY);
        $display("parameter STEP_SIGN = %0d", step_sign);
        $display("design LATE_LOOK = %0.9g", LATE_LOOK);
        $display("design STEER_WIDTH = %0.9g", STEER_WIDTH);
        $display("design STEER_PERIODS = %0d", steer_periods);
    end

    // sample every tap four times a period
    for (genvar k = 1; k <= 8; k++) begin : sampler
        localparam int LATE_CLOCK = (k + 4) % 8 + 1;
        localparam int EARLY_CLOCK = (k == 1) ? 8 : k - 1;

        always @(posedge tap[LATE_CLOCK] or posedge clear)
            if (clear) flag_a[k] <= 1'b0;
            else flag_a[k] <= #(LATE_DELAY) tap[k];
        always @(negedge tap[LATE_CLOCK] or posedge clear)
            if (clear) flag_b[k] <= 1'b0;
            else flag_b[k] <= #(LATE_DELAY) !tap[k];
        always @(posedge tap[EARLY_CLOCK] or posedge clear)
            if (clear) flag_c[k] <= 1'b0;
            else flag_c[k] <= #(LATE_DELAY) tap[k];
        always @(negedge tap[EARLY_CLOCK] or posedge clear)
            if (clear) flag_d[k] <= 1'b0;
            else flag_d[k] <= #(LATE_DELAY) !tap[k];
    end

    assign gap = |{flag_a, flag_b, flag_c, flag_d};

    // lock window
    assign #(WINDOW_LATE) reference_delayed = reference;
    assign #(WINDOW_EARLY) tap8_delayed = tap[8];

    always @(posedge tap8_delayed or posedge clear)
        if (clear) early_w <= 1'b0;
        else early_w <= #(EARLY_DELAY) !reference;

    always @(posedge reference_delayed or posedge clear)
        if (clear) begin
            late_w <= 1'b0;
            gap_seen <= 1'b0;
            clean_last <= 1'b0;
        end else begin
            late_w <= #(LATE_DELAY) !tap[8];
            gap_seen <= #(LATE_DELAY) gap;
            clean_last <= #(LATE_DELAY) clean;
        end

    // Look at tap 8 again after the falling reference edge, because a line that
    // stopped gives the other samplers no clock. The second look comes some
    // 0.2 ns more than the window after that edge, so a running tap 8 of any
    // duty from 40 to 60% has changed level between the two looks. A stopped
    // line masks early and reads late.
    assign #(WINDOW_LATE + LATE_LOOK) reference_later = reference;

    always @(negedge reference_later or posedge clear)
        if (clear) stopped <= 1'b0;
        else stopped <= #(LATE_DELAY) tap[8] == !late_w;

    assign early = early_w && !stopped;
    assign late = !early && (late_w || gap_seen || stopped);
    assign clean = !early && !late;

    // missing reference: tap 8 finds no reference edge within half a period
    always @(posedge reference) begin
        if (last_reference > 0.0)
            reference_period = $realtime - last_reference;
        last_reference = $realtime;
    end

    always @(posedge tap[8]) begin : miss_check
        real edge_time;
        edge_time = $realtime;
        if (sel_enable && !use_ref && !gap && edge_time - last_reference > reference_period / 2.0) begin
            #(reference_period / 2.0);
            if (last_reference < edge_time && sel_enable)
                ref_miss = 1'b1;
        end
    end

    // Selector latch, set over clear
    // A gap, a step or tap 8 outside the window moves the selector only while
    // tap 8 and the reference agree, so the move never cuts a pulse. A gap also waits while early
    // says the reference has not come, because a dead reference reads as a
    // gap at tap 1 before ref_miss can decide. Tap 8 found low a window after
    // the reference rose moves it at once, so ph0 rises soon after the reference.
    // Once sel_enable falls the selector leaves the reference whenever the two
    // agree, because a stopped line may never be low again.
    assign both_low = !tap[8] && !reference;
    assign agree = tap[8] == reference;

    always @(gap, step, late_w, agree, early, sel_enable, ref_miss, both_low, clean, clean_last, clear)
        if (clear)
            use_ref = 1'b0;
        else if (sel_enable && !ref_miss
                 && (((gap && !early) || step || !clean) && agree || (late_w && !early)))
            use_ref = 1'b1;
        else if ((both_low && clean && clean_last) || (agree && !sel_enable))
            use_ref = 1'b0;

    // Keep ref_miss, and with it hold, until two clean periods, or until two
    // reference periods after sel_enable fell, and drop it only while both
    // inputs are low. The logic drops sel_enable at once on ref_miss, and a
    // hold released inside the gap leaves the detector a period out of step.
    // The count lets a latch that powered up set go.
    int disabled_periods = 0;

    always @(posedge reference or posedge sel_enable)
        if (sel_enable)
            disabled_periods = 0;
        else if (disabled_periods < 2)
            disabled_periods++;

    always @(both_low, clean, clean_last, disabled_periods, clear)
        if (clear || (both_low && ((clean && clean_last) || disabled_periods >= 2)))
            ref_miss = 1'b0;

    always @(posedge use_ref)
        switched = !switched;

    initial begin
        use_ref = 1'b0;
        ref_miss = 1'b0;
        switched = 1'b0;
        steer_up = 1'b0;
        steer_down = 1'b0;
    end

    // Steer the pump once a period while the selector passes the reference,
    // for a bounded count after the move. After a step the step's own sign,
    // where the detector gives it, sets the way until the selector returns,
    // because a line displaced by more than half a period reads the wrong way
    // in the window samplers.
    // Otherwise steering needs the same flag in two periods running, because a
    // gap alone makes tap 8 late for one period.
    logic early_last = 1'b0, late_last = 1'b0;

    always @(posedge use_ref)
        steer_count = 0;

    always @(posedge step_up)
        if (sel_enable && step_sign)
            steer_sign = -1;

    always @(posedge step_down)
        if (sel_enable && step_sign)
            steer_sign = 1;

    always @(negedge use_ref or posedge clear)
        steer_sign = 0;

    task automatic steer(input int sign);
        if (sign > 0) begin
            steer_up = 1'b1;
            #(STEER_WIDTH);
            steer_up = 1'b0;
        end else begin
            steer_down = 1'b1;
            #(STEER_WIDTH);
            steer_down = 1'b0;
        end
    endtask

    always @(posedge reference_delayed) begin : steering
        logic early_now, late_now;
        #(LATE_DELAY + 0.01);
        early_now = early;
        late_now = late_w && !early;
        if (use_ref && !clear && steer_count < steer_periods) begin
            steer_count++;
            if (steer_sign != 0) begin
                if (early || late_w)
                    steer(steer_sign);
            end else if (early_now && early_last)
                steer(-1);
            else if (late_now && late_last)
                steer(1);
        end
        early_last = early_now;
        late_last = late_now;
    end

    assign hold = use_ref || (gap && sel_enable) || ref_miss;
    assign ph0 = use_ref ? reference : tap[8];
endmodule


// Control step detector
// vctrl against a copy lagged through an RC, one comparator for each sign.
// A trip can only start when vctrl moves, and the copy is polled often while
// the two are far apart.
module step_detector_model (
    input  real  vctrl,
    input  logic preset,
    input  real  threshold_up,
    input  real  threshold_down,
    input  real  lag,
    output logic step_up,
    output logic step_down
);
    real copy = 0.0;
    real held = 0.0;
    real last = 0.0;

    initial begin
        step_up = 1'b0;
        step_down = 1'b0;
        #0.001;
        $display("parameter STEP_UP = %0.9g", threshold_up);
        $display("parameter STEP_DOWN = %0.9g", threshold_down);
        $display("parameter STEP_LAG = %0.9g", lag);
    end

    task automatic follow();
        real difference;
        copy = held + (copy - held) * $exp(-($realtime - last) / lag);
        held = vctrl;
        last = $realtime;
        difference = vctrl - copy;
        step_up = !preset && difference > threshold_up;
        step_down = !preset && difference < -threshold_down;
    endtask

    always @(vctrl, preset)
        follow();

    always begin
        #((vctrl - copy > 0.3 * threshold_up || copy - vctrl > 0.3 * threshold_down) ? 0.1 : 1.0);
        follow();
    end
endmodule


// Reference activity detector
// A poll every 0.25 ns stands in for the one-shot's own timing.
module activity_model #(
    parameter real TIMEOUT = 5.0
) (
    input  logic reference,
    output logic present
);
    real  last_edge = -1.0e9;
    logic held = 1'b0;

    initial present = 1'b0;

    always @(reference) begin
        last_edge = $realtime;
        if (!held)
            present = 1'b1;
    end

    always begin
        #0.25;
        if (present && $realtime - last_edge >= TIMEOUT)
            present = 1'b0;
    end

    // Hold present low for a while, as a strike on the one-shot does. Once
    // released it reads the reference again as if no strike had come.
    task automatic hold_low(input real width);
        held = 1'b1;
        present = 1'b0;
        #(width);
        held = 1'b0;
        present = $realtime - last_edge < TIMEOUT;
    endtask
endmodule


// Divide-by-eight
// The count parks at zero while rst_n is low, as the circuit does.
module divider_model (
    input  logic reference,
    input  logic rst_n,
    output logic clk_div
);
    logic [2:0] count = 3'd0;

    always @(posedge reference)
        if (!rst_n && count == 3'd0)
            count <= 3'd0;
        else
            count <= count + 3'd1;

    assign clk_div = count[2];
endmodule

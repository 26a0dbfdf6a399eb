// Loop model scenarios

`timescale 1ns / 1fs

module model_tb;
    import model_parameters::*;
    import line_table::*;

    localparam real LOCK_LIMIT_US = 10.0;
    localparam real LOCK_CONFIRM = 1000.0;
    localparam real STRIKE_WIDTH = 0.6;
    localparam real FILTER_CHARGE = 1.0e-12;
    localparam real ACTIVITY_FALL = 2.0;
    localparam real VCTRL_QUIET_MV = 1.0;
    localparam real CLAMP_OFFSET = 0.045;
    localparam real CLAMP_NEAR = 0.01;
    localparam real LONG_START = 0.01;

    logic       reference = 1'b0;
    logic       reference_on = 1'b0;
    logic       stop_high = 1'b0;
    logic       skip = 1'b0, skipping = 1'b0;
    logic       rst_n = 1'b1;
    logic       power_on = 1'b0;
    logic [1:0] strap_band = 2'd0;
    logic       strap_override = 1'b0;
    real        period = 2.0;

    int  scenarios = 0;
    int  reference_edges = 0, ph0_edges = 0, presets = 0, switchovers = 0;
    real released = 0.0, last_reference_rise = 0.0;
    real phase_error [0:199];
    int  phase_count = 0;
    bit  record_phase = 1'b0;

    loop_model loop (.reference, .rst_n, .strap_band, .strap_override, .power_on, .period);

    // Reference, which stops after a whole period, or after its high half with stop_high.
    // skip leaves out the next pulse.
    always begin
        if (reference_on) begin
            reference = !skip;
            skipping = skip;
            #(period / 2.0);
            if (reference_on || !stop_high)
                reference = 1'b0;
            #(period / 2.0);
            if (skipping)
                skip = 1'b0;
        end else begin
            if (!stop_high)
                reference = 1'b0;
            #0.5;
        end
    end

    // Edge counts and phase error
    always @(posedge reference) begin
        reference_edges++;
        last_reference_rise = $realtime;
    end

    always @(posedge loop.ph0)
        ph0_edges++;

    always @(posedge loop.preset)
        presets++;

    always @(posedge loop.use_ref)
        switchovers++;

    // time on the reference and steering pulses since the last clear
    real on_reference = 0.0, moved_at = 0.0;
    int  steer_pulses = 0, reversals = 0, last_steer = 0;

    always @(loop.use_ref)
        if (loop.use_ref)
            moved_at = $realtime;
        else
            on_reference += $realtime - moved_at;

    always @(posedge loop.steer_up or posedge loop.steer_down) begin
        steer_pulses++;
        if (last_steer != 0 && last_steer != (loop.steer_up ? 1 : -1))
            reversals++;
        last_steer = loop.steer_up ? 1 : -1;
    end

    // Compare edge counts half a period after a reference edge, so that neither
    // count holds an edge that the other has not reached yet.
    task automatic count_missed(output int missed);
        @(posedge reference);
        #(period / 2.0);
        missed = reference_edges - ph0_edges;
        if (missed < 0)
            missed = -missed;
    endtask

    task automatic clear_trackers();
        switchovers = 0;
        reference_edges = 0;
        ph0_edges = 0;
        on_reference = 0.0;
        steer_pulses = 0;
        reversals = 0;
        last_steer = 0;
    endtask

    always @(posedge loop.tap[8]) begin : phase
        real error;
        error = $realtime - last_reference_rise;
        if (error > period / 2.0)
            error -= period;
        if (record_phase && phase_count < 200) begin
            phase_error[phase_count] = error;
            phase_count++;
        end
    end

    // Power up with the filter empty and the logic in reset
    task automatic power_up(input real rate_mhz);
        power_on = 1'b1;
        reference_on = 1'b0;
        #(1.0);
        rst_n = 1'b0;
        #(50.0);
        period = 1000.0 / rate_mhz;
        loop.leakage = 0.0;
        loop.delay_scale = 1.0;
        loop.halt = 1'b0;
        stop_high = 1'b0;
        loop.strike = '0;
        loop.pump.set(0.0);
        #(1.0);
        power_on = 1'b0;
        loop.pump.set(0.0);
        reference_on = 1'b1;
        #(20.0 * period);
        rst_n = 1'b1;
        released = $realtime;
        presets = 0;
    endtask

    // Power up with the straps set and vctrl at a lock point, as a bench that starts in lock
    task automatic power_up_strapped(input real rate_mhz, input logic [1:0] band, input real vctrl);
        strap_band = band;
        strap_override = 1'b1;
        power_up(rate_mhz);
        loop.pump.set(vctrl);
    endtask

    // wait for a lock that lasts LOCK_CONFIRM, or for cal_fail, bounded by a count of 10 ns steps
    task automatic wait_lock(input real limit_us, output bit locked, output real began);
        int steady;
        steady = 0;
        began = $realtime;
        for (int step = 0; step < int'(limit_us * 100.0) && steady < int'(LOCK_CONFIRM / 10.0)
                           && !loop.cal_fail; step++) begin
            #(10.0);
            if (loop.locked) begin
                if (steady == 0)
                    began = $realtime;
                steady++;
            end else
                steady = 0;
        end
        locked = steady >= int'(LOCK_CONFIRM / 10.0);
    endtask

    // stay in lock for a while and say whether lock held throughout
    task automatic stay(input real time_ns, output bit held);
        held = 1'b1;
        for (int step = 0; step < int'(time_ns / 10.0); step++) begin
            #(10.0);
            if (!loop.locked)
                held = 1'b0;
        end
    endtask

    // wait for a rising edge of a tap, for at most ten periods, since a stopped line has none
    task automatic wait_rise(input int k, output bit seen);
        seen = 1'b0;
        fork
            begin
                @(posedge loop.tap[k]);
                seen = 1'b1;
            end
            #(10.0 * period);
        join_any
        disable fork;
    endtask

    // rising-edge gain over +-50 mV, as the bench takes it
    function automatic real gain(input logic [1:0] band, input real vctrl);
        return (line_delay(band, vctrl - 0.05, 1'b1) - line_delay(band, vctrl + 0.05, 1'b1)) / 0.1;
    endfunction

    function automatic string verdict(input bit held);
        return held ? "held" : "missed";
    endfunction

    function automatic bit inside_clamps(input real vctrl);
        return vctrl > V_LOW && vctrl < V_HIGH;
    endfunction

    // count the scenarios that missed, by the verdict that ends each line
    int    scenario_misses = 0;
    string missed_names = "";

    task automatic report(input string line);
        string tail;
        int    space;
        scenarios++;
        tail = " expectation=missed";
        if (line.len() >= tail.len() && line.substr(line.len() - tail.len(), line.len() - 1) == tail) begin
            space = 0;
            while (space < line.len() && line[space] != " ")
                space++;
            scenario_misses++;
            missed_names = {missed_names, " ", line.substr(0, space - 1)};
        end
        $display("scenario %s", line);
    endtask

    // Cold start from reset
    task automatic cold_start(input string name, input real rate_mhz, output bit ok);
        real began;
        bit locked;
        real lock_us, vctrl;
        int failures;
        failures = loop.assertion_failures;
        power_up(rate_mhz);
        wait_lock(2.0 * LOCK_LIMIT_US, locked, began);
        lock_us = (began - released) / 1000.0;
        vctrl = loop.vctrl;
        ok = locked && lock_us <= LOCK_LIMIT_US && inside_clamps(vctrl) && !loop.cal_fail;
        report($sformatf("%s rate_mhz=%0.1f band=%0d vctrl=%0.4f lock_us=%0.3f cal_fail=%0d assertions=%0d expectation=%s",
                         name, rate_mhz, loop.band, vctrl, lock_us, loop.cal_fail,
                         loop.assertion_failures - failures, verdict(ok)));
    endtask

    // Step response in lock: move vctrl for a 1% delay step and fit the decay
    task automatic step_response(input real rate_mhz);
        real began;
        bit locked, ok;
        real vctrl, k, base, first, share, bandwidth, slope;
        int used, failures;
        bit seen;
        real sum_x, sum_y, sum_xx, sum_xy;
        failures = loop.assertion_failures;
        power_up(rate_mhz);
        wait_lock(2.0 * LOCK_LIMIT_US, locked, began);
        #(1000.0);
        vctrl = loop.vctrl;
        k = gain(loop.band, vctrl);

        // baseline error, then the step
        phase_count = 0;
        record_phase = 1'b1;
        #(20.0 * period);
        record_phase = 1'b0;
        base = 0.0;
        for (int i = 0; i < phase_count; i++)
            base += phase_error[i];
        base = phase_count > 0 ? base / phase_count : 0.0;
        wait_rise(8, seen);
        #(period / 4.0);
        loop.pump.inject(-0.01 * period / k * CAPACITANCE);
        phase_count = 0;
        record_phase = 1'b1;
        #(150.0 * period);
        record_phase = 1'b0;

        // fit ln(error) against the cycle count between 80% and 20% of the first error
        first = phase_error[1] - base;
        used = 0;
        sum_x = 0.0; sum_y = 0.0; sum_xx = 0.0; sum_xy = 0.0;
        for (int i = 1; i < phase_count; i++) begin
            real x;
            x = (phase_error[i] - base) / first;
            if (x <= 0.8 && x >= 0.2) begin
                used++;
                sum_x += i;
                sum_y += $ln(x);
                sum_xx += i * i;
                sum_xy += i * $ln(x);
            end
        end
        if (used >= 4) begin
            slope = (used * sum_xy - sum_x * sum_y) / (used * sum_xx - sum_x * sum_x);
            share = 1.0 - $exp(slope);
        end else
            share = 0.0;
        bandwidth = share / (2.0 * 3.14159265358979 * period) * 1000.0;
        // a step that stopped the line or moved the wrong way gives no fit
        ok = locked && seen && used >= 4 && share > 0.0 && loop.locked && first > 0.005 * period
             && loop.assertion_failures == failures;
        report($sformatf("step_%0d rate_mhz=%0.1f band=%0d vctrl=%0.4f gain_ns_per_v=%0.4f first_ps=%0.1f points=%0d share=%0.5f bandwidth_mhz=%0.4f assertions=%0d expectation=%s",
                         int'(rate_mhz), rate_mhz, loop.band, vctrl, k, first * 1000.0, used, share, bandwidth,
                         loop.assertion_failures - failures, verdict(ok)));
    endtask

    // Calibration that must fail
    task automatic must_fail(input string name, input real rate_mhz);
        bit locked, ok;
        real fail_us;
        int failures;
        failures = loop.assertion_failures;
        power_up(rate_mhz);
        for (int step = 0; step < 2000 && !loop.cal_fail; step++)
            #(10.0);
        fail_us = ($realtime - released) / 1000.0;
        ok = loop.cal_fail && fail_us <= LOCK_LIMIT_US && !loop.locked;
        report($sformatf("%s rate_mhz=%0.1f cal_fail=%0d fail_us=%0.3f band=%0d locked=%0d assertions=%0d expectation=%s",
                         name, rate_mhz, loop.cal_fail, fail_us, loop.band, loop.locked,
                         loop.assertion_failures - failures, verdict(ok)));
    endtask

    // Strike on one tap in lock, holding it low across its rising edge
    task automatic tap_strike(input string name, input int tap, input real rate_mhz);
        real began;
        bit locked, held, ok, seen;
        int failures, missed;
        failures = loop.assertion_failures;
        power_up(rate_mhz);
        wait_lock(2.0 * LOCK_LIMIT_US, locked, began);
        #(500.0);
        @(posedge reference);
        #(period / 2.0);
        clear_trackers();
        wait_rise(tap, seen);
        #(period - 0.1);
        loop.strike_level[tap] = 1'b0;
        loop.strike[tap] = 1'b1;
        #(STRIKE_WIDTH);
        loop.strike[tap] = 1'b0;
        stay(1000.0, held);
        count_missed(missed);
        ok = locked && seen && held && !loop.use_ref && (tap <= 6 ? missed == 0 : missed <= 1)
             && loop.assertion_failures == failures;
        report($sformatf("%s rate_mhz=%0.1f tap=%0d switchovers=%0d missed=%0d selector_back=%0d locked=%0d assertions=%0d expectation=%s",
                         name, rate_mhz, tap, switchovers, missed, !loop.use_ref, loop.locked,
                         loop.assertion_failures - failures, verdict(ok)));
    endtask

    // Loss of the reference for 20 periods, in lock or while searching
    task automatic reference_loss(input string name, input bit in_lock, input bit high);
        real began;
        bit locked, relocked;
        bit present_fell, freeze_rose, unlocked;
        real back, relock_us, vctrl_before, vctrl_after;
        int failures;
        failures = loop.assertion_failures;
        power_up(500.0);
        if (in_lock) begin
            wait_lock(2.0 * LOCK_LIMIT_US, locked, began);
            #(300.0);
        end else begin
            #(300.0);
            locked = !loop.locked;
        end
        vctrl_before = loop.vctrl;
        if (high) begin
            @(posedge reference);
            #(period / 4.0);
            stop_high = 1'b1;
        end
        reference_on = 1'b0;
        present_fell = 1'b0;
        freeze_rose = 1'b0;
        unlocked = 1'b0;
        for (int step = 0; step < int'(20.0 * period / 0.5); step++) begin
            #(0.5);
            if (!loop.present) present_fell = 1'b1;
            if (loop.freeze) freeze_rose = 1'b1;
            if (!loop.locked) unlocked = 1'b1;
        end
        vctrl_after = loop.vctrl;
        presets = 0;
        reference_on = 1'b1;
        stop_high = 1'b0;
        back = $realtime;
        #(2.0 * period);
        wait_lock(2.0 * LOCK_LIMIT_US, relocked, began);
        relock_us = (began - back) / 1000.0;
        report($sformatf("%s stop_level=%0d present_fell=%0d freeze=%0d unlocked=%0d presets_after_return=%0d relock_us=%0.3f band=%0d vctrl=%0.4f assertions=%0d expectation=%s",
                         name, high, present_fell, freeze_rose, unlocked, presets, relock_us, loop.band, loop.vctrl,
                         loop.assertion_failures - failures,
                         verdict(locked && present_fell && freeze_rose && unlocked && presets > 0
                                 && relocked && relock_us <= LOCK_LIMIT_US)));
    endtask

    // Leakage through a 30 us outage
    task automatic leakage_outage();
        real began;
        bit locked, relocked;
        real vctrl_before, vctrl_after, back, relock_us;
        int failures;
        failures = loop.assertion_failures;
        power_up(500.0);
        wait_lock(2.0 * LOCK_LIMIT_US, locked, began);
        #(300.0);
        loop.leakage = LEAKAGE_HOT;
        vctrl_before = loop.vctrl;
        reference_on = 1'b0;
        #(30000.0);
        vctrl_after = loop.vctrl;
        presets = 0;
        reference_on = 1'b1;
        back = $realtime;
        wait_lock(2.0 * LOCK_LIMIT_US, relocked, began);
        relock_us = (began - back) / 1000.0;
        report($sformatf("leakage_125c leakage_pa=%0.3f leakage_drift_mv=%0.3f drift_mv=%0.3f presets_after_return=%0d relock_us=%0.3f assertions=%0d expectation=%s",
                         LEAKAGE_HOT * 1.0e12, LEAKAGE_HOT * 30.0e-6 / CAPACITANCE * 1000.0,
                         (vctrl_after - vctrl_before) * 1000.0, presets, relock_us,
                         loop.assertion_failures - failures,
                         verdict(locked && relocked && relock_us <= LOCK_LIMIT_US)));
    endtask

    // Supply or temperature drift after lock, as a scaled delay table
    task automatic drift(input string name, input real scale);
        real began;
        bit locked, held;
        int failures, searches;
        real vctrl_before;
        logic [1:0] band_before;
        failures = loop.assertion_failures;
        power_up(500.0);
        wait_lock(2.0 * LOCK_LIMIT_US, locked, began);
        #(300.0);
        vctrl_before = loop.vctrl;
        band_before = loop.band;
        presets = 0;
        held = 1'b1;
        for (int step = 1; step <= 500; step++) begin
            loop.delay_scale = 1.0 + (scale - 1.0) * step / 500.0;
            #(10.0);
            if (!loop.locked)
                held = 1'b0;
        end
        searches = presets;
        if (!held)
            wait_lock(2.0 * LOCK_LIMIT_US, locked, began);
        #(2000.0);
        report($sformatf("%s scale=%0.3f held=%0d presets=%0d band=%0d->%0d vctrl=%0.4f->%0.4f locked=%0d assertions=%0d expectation=%s",
                         name, scale, held, searches, band_before, loop.band, vctrl_before, loop.vctrl, loop.locked,
                         loop.assertion_failures - failures,
                         verdict(locked && loop.locked && (held || searches > 0))));
    endtask

    // Filter strike at 640 MHz, at a given share of the period after a reference edge
    task automatic filter_strike(input string name, input real charge, input real phase);
        real began;
        bit locked, held, ok;
        int failures, missed, flagged;
        real struck;
        failures = loop.assertion_failures;
        power_up(640.0);
        wait_lock(2.0 * LOCK_LIMIT_US, locked, began);
        #(500.0);
        flagged = 0;
        @(posedge reference);
        #(period / 2.0);
        clear_trackers();
        @(posedge reference);
        #(phase * period);
        struck = $realtime;
        loop.pump.inject(charge);
        fork
            stay(2000.0, held);
            begin
                #(2.0 * period);
                flagged = loop.step_up || loop.step_down;
            end
        join
        count_missed(missed);
        ok = locked && held && missed == 0 && !loop.use_ref && loop.assertion_failures == failures;
        report($sformatf("%s at_ns=%0.1f charge_pc=%0.2f phase=%0.2f step_mv=%0.1f step=%0d switchovers=%0d on_reference_periods=%0.1f steer_pulses=%0d reversals=%0d missed=%0d lock_held=%0d selector_back=%0d assertions=%0d expectation=%s",
                         name, struck, charge * 1.0e12, phase, charge / CAPACITANCE * 1000.0, flagged, switchovers,
                         on_reference / period, steer_pulses, reversals, missed, held, !loop.use_ref,
                         loop.assertion_failures - failures, verdict(ok)));
    endtask

    // Line stopped in lock for a while, with tap 8 high or low. Lock must drop,
    // and once the line runs again the loop ends in lock or in cal_fail.
    task automatic stopped_line(input string name, input bit high, input real length_ns);
        real began, stopped_at, unlocked_at;
        bit locked, relocked, seen, ok;
        int failures;
        failures = loop.assertion_failures;
        power_up(500.0);
        wait_lock(2.0 * LOCK_LIMIT_US, locked, began);
        #(500.0);
        if (high)
            wait_rise(8, seen);
        else begin
            @(negedge loop.tap[8]);
            seen = 1'b1;
        end
        #(period / 4.0);
        loop.halt = 1'b1;
        stopped_at = $realtime;
        unlocked_at = -1.0;
        for (int step = 0; step < int'(length_ns / 10.0); step++) begin
            #(10.0);
            if (!loop.locked && unlocked_at < 0.0)
                unlocked_at = $realtime;
        end
        loop.halt = 1'b0;
        wait_lock(2.0 * LOCK_LIMIT_US, relocked, began);
        ok = locked && seen && unlocked_at > 0.0 && unlocked_at - stopped_at < 32.0 * 8.0 * period
             && (relocked || loop.cal_fail) && loop.assertion_failures == failures;
        report($sformatf("%s at_ns=%0.1f tap8_level=%0d stopped_ns=%0.0f unlocked_after_ns=%0.1f relocked=%0d cal_fail=%0d band=%0d vctrl=%0.4f assertions=%0d expectation=%s",
                         name, stopped_at, high, length_ns, unlocked_at < 0.0 ? -1.0 : unlocked_at - stopped_at, relocked,
                         loop.cal_fail, loop.band, loop.vctrl, loop.assertion_failures - failures, verdict(ok)));
    endtask

    // A rate near the line's range ends in lock or in cal_fail, never in neither
    task automatic rate_edge(input string name, input real rate_mhz);
        bit ok;
        real settled_us;
        int failures, steady;
        failures = loop.assertion_failures;
        power_up(rate_mhz);
        steady = 0;
        for (int step = 0; step < int'(LOCK_LIMIT_US * 100.0) && !loop.cal_fail
                           && steady < int'(LOCK_CONFIRM / 10.0); step++) begin
            #(10.0);
            steady = loop.locked ? steady + 1 : 0;
        end
        settled_us = ($realtime - released) / 1000.0;
        ok = (loop.cal_fail || steady >= int'(LOCK_CONFIRM / 10.0)) && loop.assertion_failures == failures;
        report($sformatf("%s rate_mhz=%0.1f locked=%0d cal_fail=%0d band=%0d vctrl=%0.4f settled_us=%0.3f assertions=%0d expectation=%s",
                         name, rate_mhz, loop.locked, loop.cal_fail, loop.band, loop.vctrl, settled_us,
                         loop.assertion_failures - failures, verdict(ok)));
    endtask

    // lock at one period, not at the line's copy of an earlier edge
    function automatic bit one_period(input logic [1:0] band, input real vctrl);
        real delay;
        delay = line_delay(band, vctrl, 1'b1);
        return delay > 0.75 * period && delay < 1.25 * period;
    endfunction

    // wait for a lock that lasts LOCK_CONFIRM, or for cal_fail, within LOCK_LIMIT_US
    task automatic settle(output real settled_us);
        int steady;
        steady = 0;
        for (int step = 0; step < int'(LOCK_LIMIT_US * 100.0) && !loop.cal_fail
                           && steady < int'(LOCK_CONFIRM / 10.0); step++) begin
            #(10.0);
            steady = loop.locked ? steady + 1 : 0;
        end
        settled_us = ($realtime - released) / 1000.0;
    endtask

    // One activity input held low for 2 ns in lock, as a strike on its one-shot.
    // The other still sees the reference, so nothing may change: no freeze, no
    // preset, no loss of lock, the same band and vctrl, and no ph0 pulse lost.
    task automatic activity_fall(input string name, input bit second, input real rate_mhz);
        real began, vctrl_before, moved_mv, struck;
        bit locked, froze, unlocked, ok;
        logic [1:0] band_before;
        int failures, missed;
        failures = loop.assertion_failures;
        power_up(rate_mhz);
        wait_lock(2.0 * LOCK_LIMIT_US, locked, began);
        #(500.0);
        band_before = loop.band;
        vctrl_before = loop.vctrl;
        presets = 0;
        froze = 1'b0;
        unlocked = 1'b0;
        @(posedge reference);
        #(period / 2.0);
        clear_trackers();
        @(posedge reference);
        #(0.1);
        struck = $realtime;
        fork
            begin
                if (second)
                    loop.activity_b.hold_low(ACTIVITY_FALL);
                else
                    loop.activity_a.hold_low(ACTIVITY_FALL);
                #(1000.0);
            end
            forever begin
                if (loop.freeze)
                    froze = 1'b1;
                if (!loop.locked)
                    unlocked = 1'b1;
                @(loop.freeze, loop.locked);
            end
        join_any
        disable fork;
        count_missed(missed);
        moved_mv = (loop.vctrl - vctrl_before) * 1000.0;
        ok = locked && !froze && !unlocked && presets == 0 && loop.band == band_before
             && moved_mv < VCTRL_QUIET_MV && moved_mv > -VCTRL_QUIET_MV && missed == 0
             && loop.assertion_failures == failures;
        report($sformatf("%s at_ns=%0.1f input_b=%0d fall_ns=%0.1f freeze=%0d unlocked=%0d presets=%0d band=%0d->%0d vctrl_moved_mv=%0.3f missed=%0d assertions=%0d expectation=%s",
                         name, struck, second, ACTIVITY_FALL, froze, unlocked, presets, band_before,
                         loop.band, moved_mv, missed, loop.assertion_failures - failures, verdict(ok)));
    endtask

    // A rate at which one band locks just past a clamp, half the lock window from
    // it, so the lock detector reads it as locked. The search must end in another
    // band or in cal_fail, never in a lock at the clamp.
    task automatic clamp_lock(input string name, input logic [1:0] band, input bit high);
        real clamp, rate_mhz, settled_us, error_ps;
        bit at_clamp, ok;
        int failures;
        failures = loop.assertion_failures;
        clamp = high ? V_HIGH : V_LOW;
        rate_mhz = 1000.0 / (line_delay(band, clamp, 1'b1) + (high ? -CLAMP_OFFSET : CLAMP_OFFSET));
        power_up(rate_mhz);
        settle(settled_us);
        at_clamp = loop.v_high || loop.v_low || loop.vctrl > V_HIGH - CLAMP_NEAR || loop.vctrl < V_LOW + CLAMP_NEAR;
        error_ps = (line_delay(loop.band, loop.vctrl, 1'b1) - period) * 1000.0;
        ok = loop.cal_fail && !loop.locked
             || loop.locked && !loop.cal_fail && loop.band != band && !at_clamp && one_period(loop.band, loop.vctrl);
        ok = ok && loop.assertion_failures == failures;
        report($sformatf("%s rate_mhz=%0.1f clamp_band=%0d clamp_high=%0d locked=%0d cal_fail=%0d band=%0d vctrl=%0.4f at_clamp=%0d line_error_ps=%0.1f settled_us=%0.3f assertions=%0d expectation=%s",
                         name, rate_mhz, band, high, loop.locked, loop.cal_fail, loop.band,
                         loop.vctrl, at_clamp, error_ps, settled_us, loop.assertion_failures - failures, verdict(ok)));
    endtask

    // Strapped start with vctrl near the slow end, so the line is longer than a
    // period when start rises, at the rate that the band locks mid-window. The
    // loop must lock at one period or raise cal_fail, never settle at two.
    task automatic long_line(input string name, input logic [1:0] band);
        real rate_mhz, vctrl_start, delay_start, settled_us, periods;
        bit started, ok;
        int failures;
        failures = loop.assertion_failures;
        rate_mhz = 1000.0 / line_delay(band, (S_LOW + S_HIGH) / 2.0, 1'b1);
        vctrl_start = V_LOW + LONG_START;
        power_up_strapped(rate_mhz, band, vctrl_start);
        fork
            begin
                @(posedge loop.start);
                started = 1'b1;
            end
            begin
                started = 1'b0;
                #(1000.0);
            end
        join_any
        disable fork;
        delay_start = line_delay(loop.band, loop.vctrl, 1'b1);
        settle(settled_us);
        periods = line_delay(loop.band, loop.vctrl, 1'b1) / period;
        ok = started && delay_start > period
             && (loop.cal_fail && !loop.locked
                 || loop.locked && !loop.cal_fail && one_period(loop.band, loop.vctrl))
             && loop.assertion_failures == failures;
        strap_override = 1'b0;
        strap_band = 2'd0;
        report($sformatf("%s rate_mhz=%0.1f band=%0d start_vctrl=%0.4f start_delay_periods=%0.3f started=%0d locked=%0d cal_fail=%0d vctrl=%0.4f delay_periods=%0.3f settled_us=%0.3f assertions=%0d expectation=%s",
                         name, rate_mhz, band, vctrl_start, delay_start / period, started, loop.locked, loop.cal_fail,
                         loop.vctrl, periods, settled_us, loop.assertion_failures - failures, verdict(ok)));
    endtask

    // vctrl that moves the line's rising delay to a target, by bisection inside the table
    function automatic real vctrl_for(input logic [1:0] band, input real target);
        real low, high, middle;
        low = vctrl_point[0];
        high = vctrl_point[POINTS-1];
        for (int i = 0; i < 40; i++) begin
            middle = (low + high) / 2.0;
            if (line_delay(band, middle, 1'b1) > target)
                low = middle;
            else
                high = middle;
        end
        return middle;
    endfunction

    // Steering sweep: filter charge that moves the line by 0.38 of a period, each way,
    // against the steering charge a period
    task automatic steering_sweep();
        real rates [0:2] = '{400.0, 500.0, 640.0};
        real charges_fc [0:14] = '{4.0, 6.0, 8.0, 10.0, 15.0, 20.0, 30.0, 40.0, 60.0, 80.0, 120.0,
                                   180.0, 250.0, 350.0, 500.0};
        real only_rate = 0.0, only_fc = 0.0;
        void'($value$plusargs("sweep_rate=%f", only_rate));
        void'($value$plusargs("sweep_fc=%f", only_fc));
        for (int r = 0; r < 3; r++)
            for (int c = 0; c < 15; c++)
                for (int sign = -1; sign <= 1; sign += 2) begin : one
                    real began, v0, target, charge, moved, struck;
                    bit locked, held, ok;
                    int failures, missed;
                    if ((only_rate > 0.0 && rates[r] != only_rate) || (only_fc > 0.0 && charges_fc[c] != only_fc))
                        continue;
                    failures = loop.assertion_failures;
                    power_up(rates[r]);
                    loop.steer_charge = charges_fc[c] * 1.0e-15;
                    wait_lock(2.0 * LOCK_LIMIT_US, locked, began);
                    #(500.0);
                    v0 = loop.vctrl;
                    target = vctrl_for(loop.band, (1.0 - sign * 0.38) * line_delay(loop.band, v0, 1'b1));
                    charge = (target - v0) * CAPACITANCE;
                    if (charge > 1.5 * FILTER_CHARGE || charge < -1.5 * FILTER_CHARGE) begin
                        charge = sign * 1.5 * FILTER_CHARGE;
                        target = v0 + charge / CAPACITANCE;
                    end
                    moved = (line_delay(loop.band, v0, 1'b1) - line_delay(loop.band, target, 1'b1)) / period;
                    @(posedge reference);
                    #(period / 2.0);
                    clear_trackers();
                    @(posedge reference);
                    #(period / 3.0);
                    struck = $realtime;
                    loop.pump.inject(charge);
                    stay(3000.0, held);
                    count_missed(missed);
                    ok = locked && held && missed == 0 && !loop.use_ref && loop.assertion_failures == failures;
                    $display("steering at_ns=%0.1f rate_mhz=%0.1f steer_fc=%0.1f band=%0d charge_pc=%0.3f moved_periods=%0.3f on_reference_periods=%0.1f steer_pulses=%0d reversals=%0d missed=%0d lock_held=%0d assertions=%0d recovered=%0d",
                             struck, rates[r], charges_fc[c], loop.band, charge * 1.0e12, moved, on_reference / period, steer_pulses,
                             reversals, missed, held, loop.assertion_failures - failures, ok);
                end
    endtask

    // Hold and late rising and falling together for three clk_div periods, then
    // two hold pulses with late inside one clk_div period; lock must hold.
    task automatic hold_mask();
        real began;
        bit locked, held, ok;
        int failures;
        failures = loop.assertion_failures;
        power_up(500.0);
        wait_lock(2.0 * LOCK_LIMIT_US, locked, began);
        #(300.0);
        held = 1'b1;
        fork
            begin
                @(posedge loop.clk_div);
                #(3.0);
                force loop.hold = 1'b1;
                force loop.late = 1'b1;
                repeat (3) @(posedge loop.clk_div);
                #(3.0);
                release loop.hold;
                release loop.late;
                repeat (4) @(posedge loop.clk_div);
                #(2.0);
                repeat (2) begin
                    force loop.hold = 1'b1;
                    force loop.late = 1'b1;
                    #(2.0);
                    release loop.hold;
                    release loop.late;
                    #(4.0);
                end
                #(500.0);
            end
            while (held) begin
                #(1.0);
                if (!loop.locked)
                    held = 1'b0;
            end
        join_any
        disable fork;
        ok = locked && held && loop.assertion_failures == failures;
        report($sformatf("hold_mask locked=%0d held=%0d assertions=%0d expectation=%s",
                         locked, held, loop.assertion_failures - failures, verdict(ok)));
    endtask

    // A hold that sticks drops lock after the masked-sample limit, and the loop locks again
    task automatic hold_stuck();
        real began, stuck_at, dropped_at;
        bit locked, relocked, ok;
        int failures, samples;
        failures = loop.assertion_failures;
        power_up(500.0);
        wait_lock(2.0 * LOCK_LIMIT_US, locked, began);
        #(300.0);
        @(posedge loop.clk_div);
        #(3.0);
        force loop.hold = 1'b1;
        stuck_at = $realtime;
        dropped_at = -1.0;
        for (int cycle = 0; cycle < 40; cycle++) begin
            @(posedge loop.clk_div);
            #(1.0);
            if (!loop.locked && dropped_at < 0.0)
                dropped_at = $realtime;
        end
        release loop.hold;
        samples = dropped_at < 0.0 ? -1 : int'((dropped_at - stuck_at) / (8.0 * period));
        wait_lock(2.0 * LOCK_LIMIT_US, relocked, began);
        ok = locked && samples >= 16 && samples <= 20 && relocked && loop.assertion_failures == failures;
        report($sformatf("hold_stuck dropped_after_samples=%0d relocked=%0d presets=%0d assertions=%0d expectation=%s",
                         samples, relocked, presets, loop.assertion_failures - failures, verdict(ok)));
    endtask

    // switched high when reset ends counts nothing, and switchovers four periods apart count one each
    task automatic switch_count();
        bit ok;
        int failures;
        logic [7:0] at_release, after;
        failures = loop.assertion_failures;
        strap_band = 2'd0;
        strap_override = 1'b0;
        power_on = 1'b1;
        reference_on = 1'b0;
        #(1.0);
        rst_n = 1'b0;
        #(50.0);
        period = 2.0;
        #(1.0);
        power_on = 1'b0;
        loop.correction.switched = 1'b1;
        reference_on = 1'b1;
        #(20.0 * period);
        rst_n = 1'b1;
        repeat (8) @(posedge loop.clk_div);
        at_release = loop.control.switch_count;
        for (int toggle = 0; toggle < 5; toggle++) begin
            #(4.0 * period);
            loop.correction.switched = !loop.correction.switched;
        end
        repeat (8) @(posedge loop.clk_div);
        after = loop.control.switch_count;
        ok = at_release == 8'd0 && after == 8'd5 && loop.assertion_failures == failures;
        report($sformatf("switch_count at_release=%0d after_five=%0d assertions=%0d expectation=%s",
                         at_release, after, loop.assertion_failures - failures, verdict(ok)));
    endtask

    // Straps force a band and skip the first preset; the loop starts near lock and locks
    task automatic strap_start();
        real began, vctrl;
        bit locked, ok;
        logic [1:0] band;
        int failures;
        failures = loop.assertion_failures;
        power_up(500.0);
        wait_lock(2.0 * LOCK_LIMIT_US, locked, began);
        band = loop.band;
        vctrl = loop.vctrl;
        power_up_strapped(500.0, band, vctrl + 0.02);
        presets = 0;
        wait_lock(2.0 * LOCK_LIMIT_US, locked, began);
        ok = locked && presets == 0 && loop.band == band && (began - released) / 1000.0 < 1.0
             && loop.assertion_failures == failures;
        report($sformatf("strap_start band=%0d vctrl=%0.4f presets=%0d lock_us=%0.3f locked=%0d assertions=%0d expectation=%s",
                         loop.band, loop.vctrl, presets, (began - released) / 1000.0, locked,
                         loop.assertion_failures - failures, verdict(ok)));
        strap_override = 1'b0;
        strap_band = 2'd0;
    endtask

    // One missing reference edge in lock: ref_miss holds the pump, and the loop locks
    // again in its band with no preset and no new search
    task automatic missing_edge();
        real began, vctrl, skipped;
        bit locked, relocked, missed_seen, ok;
        logic [1:0] band;
        int failures;
        failures = loop.assertion_failures;
        power_up(500.0);
        wait_lock(2.0 * LOCK_LIMIT_US, locked, began);
        #(300.0);
        band = loop.band;
        vctrl = loop.vctrl;
        presets = 0;
        missed_seen = 1'b0;
        @(negedge reference);
        skip = 1'b1;
        skipped = $realtime;
        repeat (4) begin
            @(posedge loop.tap[8] or posedge loop.ref_miss);
            if (loop.ref_miss)
                missed_seen = 1'b1;
        end
        #(10.0);
        wait_lock(2.0 * LOCK_LIMIT_US, relocked, began);
        ok = locked && relocked && presets == 0 && loop.band == band && !loop.cal_fail
             && loop.assertion_failures == failures;
        report($sformatf("missing_edge at_ns=%0.1f ref_miss=%0d presets=%0d band=%0d->%0d vctrl=%0.4f->%0.4f relocked=%0d assertions=%0d expectation=%s",
                         skipped, missed_seen, presets, band, loop.band, vctrl, loop.vctrl, relocked,
                         loop.assertion_failures - failures, verdict(ok)));
    endtask

    // An extra tap-8 pulse in lock. The pulses that the strike itself puts on ph0
    // through tap 8, and the one reference slot that holds them, are counted apart,
    // because no correction downstream of tap 8 can remove them; the logic must not
    // start a new search.
    task automatic extra_edge();
        real began;
        bit locked, relocked, seen, ok;
        int failures, pulses, selector, slots;
        failures = loop.assertion_failures;
        pulses = loop.pulse_failures;
        selector = loop.selector_failures;
        slots = loop.slot_failures;
        power_up(500.0);
        wait_lock(2.0 * LOCK_LIMIT_US, locked, began);
        #(300.0);
        presets = 0;
        wait_rise(8, seen);
        #(0.7 * period);
        loop.strike_level[8] = 1'b1;
        loop.strike[8] = 1'b1;
        #(0.3);
        loop.strike[8] = 1'b0;
        #(10.0);
        wait_lock(2.0 * LOCK_LIMIT_US, relocked, began);
        pulses = loop.pulse_failures - pulses;
        selector = loop.selector_failures - selector;
        slots = loop.slot_failures - slots;
        ok = locked && seen && relocked && presets == 0 && !loop.cal_fail && selector == 0 && pulses <= 3
             && slots <= 1 && loop.assertion_failures - failures == pulses + slots;
        report($sformatf("extra_edge presets=%0d relocked=%0d strike_pulses=%0d assertions=%0d expectation=%s",
                         presets, relocked, pulses, selector, verdict(ok)));
    endtask

    // Scale the line's delay in one band only, as a line whose band step is wider
    task automatic scale_band(input logic [1:0] scaled, input real scale);
        forever begin
            loop.delay_scale = loop.band == scaled ? scale : 1.0;
            @(loop.band);
        end
    endtask

    // A search that meets a clamp must end in cal_fail or in a lock off the clamps.
    // want_band < 0 takes any band, and want_fail asks for cal_fail.
    task automatic search_clamp(input string name, input real rate_mhz, input int scaled, input real scale,
                                input int want_band, input bit want_fail);
        real began, clamp_vctrl;
        bit locked, ok, at_clamp;
        int failures;
        failures = loop.assertion_failures;
        power_up(rate_mhz);
        clamp_vctrl = 0.0;
        at_clamp = 1'b0;
        fork
            if (scaled >= 0)
                scale_band(scaled[1:0], scale);
            forever begin
                #(10.0);
                // The pump's own clamp stops vctrl a few mV inside the threshold.
                if (loop.control.lock_detected
                    && (loop.vctrl > V_HIGH - CLAMP_NEAR || loop.vctrl < V_LOW + CLAMP_NEAR)) begin
                    at_clamp = 1'b1;
                    clamp_vctrl = loop.vctrl;
                end
            end
        join_none
        wait_lock(2.0 * LOCK_LIMIT_US, locked, began);
        #(500.0);
        disable fork;
        loop.delay_scale = 1.0;
        ok = (want_fail ? loop.cal_fail && !loop.locked
                        : locked && loop.locked && inside_clamps(loop.vctrl) && !loop.cal_fail
                          && (want_band < 0 || loop.band == want_band))
             && at_clamp && loop.assertion_failures == failures;
        report($sformatf("%s rate_mhz=%0.1f scaled_band=%0d scale=%0.3f clamp_lock_vctrl=%0.4f locked=%0d cal_fail=%0d band=%0d vctrl=%0.4f presets=%0d assertions=%0d expectation=%s",
                         name, rate_mhz, scaled, scale, clamp_vctrl, loop.locked, loop.cal_fail, loop.band,
                         loop.vctrl, presets, loop.assertion_failures - failures, verdict(ok)));
    endtask

    // Adjacent bands locking on both sides of the search window. Band 0 locks below
    // s_low at 690 MHz, and band 1, slowed by 17%, above s_high. By the tie rule
    // the search returns to band 0.
    task automatic adjacent_bands();
        real began, candidate_vctrl, next_vctrl;
        bit locked, ok;
        int failures;
        failures = loop.assertion_failures;
        power_up(690.0);
        candidate_vctrl = 0.0;
        next_vctrl = 0.0;
        fork
            scale_band(2'd1, 1.174);
            forever begin
                #(10.0);
                if (loop.control.lock_detected && loop.band == 2'd0 && candidate_vctrl == 0.0)
                    candidate_vctrl = loop.vctrl;
                if (loop.control.lock_detected && loop.band == 2'd1)
                    next_vctrl = loop.vctrl;
            end
        join_none
        wait_lock(2.0 * LOCK_LIMIT_US, locked, began);
        #(500.0);
        disable fork;
        loop.delay_scale = 1.0;
        ok = locked && loop.locked && loop.band == 2'd0 && presets == 3 && !loop.cal_fail
             && candidate_vctrl > V_LOW && candidate_vctrl < S_LOW && next_vctrl > S_HIGH && next_vctrl < V_HIGH
             && loop.assertion_failures == failures;
        report($sformatf("adjacent_bands rate_mhz=690.0 band0_vctrl=%0.4f band1_vctrl=%0.4f band=%0d vctrl=%0.4f presets=%0d cal_fail=%0d assertions=%0d expectation=%s",
                         candidate_vctrl, next_vctrl, loop.band, loop.vctrl, presets, loop.cal_fail,
                         loop.assertion_failures - failures, verdict(ok)));
    endtask

    // Move the lock point past v_high in lock and back, by scaling the line's delay
    // up to a peak and down again over ramp_ns each way. With keep the delay stays at the peak.
    task automatic clamp_excursion(input string name, input real peak, input real ramp_ns, input real top_ns,
                                   input bit keep);
        real began, vctrl, touched_at, searched_at;
        bit locked, relocked, touched, dropped, ok;
        logic [1:0] band;
        int failures, searches;
        failures = loop.assertion_failures;
        power_up(500.0);
        wait_lock(2.0 * LOCK_LIMIT_US, locked, began);
        #(300.0);
        band = loop.band;
        vctrl = loop.vctrl;
        presets = 0;
        touched = 1'b0;
        dropped = 1'b0;
        touched_at = -1.0;
        searched_at = -1.0;
        fork
            begin
                for (int step = 1; step <= int'(ramp_ns / 10.0); step++) begin
                    loop.delay_scale = 1.0 + (peak - 1.0) * step * 10.0 / ramp_ns;
                    #(10.0);
                end
                #(top_ns);
                if (!keep)
                    for (int step = int'(ramp_ns / 10.0) - 1; step >= 0; step--) begin
                        loop.delay_scale = 1.0 + (peak - 1.0) * step * 10.0 / ramp_ns;
                        #(10.0);
                    end
            end
            forever begin
                #(1.0);
                if (loop.control.v_high_synced && !touched) begin
                    touched = 1'b1;
                    touched_at = $realtime;
                end
                if (!loop.locked)
                    dropped = 1'b1;
                if (loop.preset && searched_at < 0.0)
                    searched_at = $realtime;
            end
        join_any
        #(3000.0);
        disable fork;
        searches = presets;
        wait_lock(2.0 * LOCK_LIMIT_US, relocked, began);
        #(500.0);
        if (keep)
            ok = locked && touched && searches > 0 && searched_at - touched_at >= 32.0 * 8.0 * period
                 && relocked && inside_clamps(loop.vctrl) && !loop.cal_fail;
        else
            ok = locked && touched && searches == 0 && relocked && loop.band == band && !loop.cal_fail;
        ok = ok && loop.assertion_failures == failures;
        loop.delay_scale = 1.0;
        report($sformatf("%s peak_scale=%0.3f ramp_ns=%0.0f top_ns=%0.0f v_high_synced=%0d lock_dropped=%0d presets=%0d search_after_ns=%0.1f band=%0d->%0d vctrl=%0.4f->%0.4f relocked=%0d assertions=%0d expectation=%s",
                         name, peak, ramp_ns, top_ns, touched, dropped, searches,
                         searched_at < 0.0 ? -1.0 : searched_at - touched_at, band, loop.band, vctrl, loop.vctrl,
                         relocked, loop.assertion_failures - failures, verdict(ok)));
    endtask

    // A charge on the filter in lock that takes vctrl past v_high; the steered
    // recovery brings it back with no new search
    task automatic clamp_strike(input string name, input real over);
        real began, vctrl, peak;
        bit locked, relocked, held, ok;
        logic [1:0] band;
        int failures;
        failures = loop.assertion_failures;
        power_up(500.0);
        wait_lock(2.0 * LOCK_LIMIT_US, locked, began);
        #(300.0);
        band = loop.band;
        vctrl = loop.vctrl;
        presets = 0;
        @(posedge reference);
        #(period / 4.0);
        loop.pump.inject((V_HIGH + over - loop.vctrl) * CAPACITANCE);
        peak = loop.vctrl;
        stay(2000.0, held);
        if (!held)
            wait_lock(2.0 * LOCK_LIMIT_US, relocked, began);
        else
            relocked = 1'b1;
        ok = locked && peak > V_HIGH && presets == 0 && relocked && loop.locked && loop.band == band
             && !loop.cal_fail && loop.assertion_failures == failures;
        report($sformatf("%s charge_pc=%0.3f vctrl=%0.4f->%0.4f->%0.4f lock_held=%0d presets=%0d band=%0d->%0d relocked=%0d assertions=%0d expectation=%s",
                         name, (peak - vctrl) * CAPACITANCE * 1.0e12, vctrl, peak, loop.vctrl, held, presets,
                         band, loop.band, relocked, loop.assertion_failures - failures, verdict(ok)));
    endtask

    // Logic cases, a short set for the logic bench
    task automatic logic_cases();
        bit ok;
        cold_start("cold_400", 400.0, ok);
        cold_start("cold_500", 500.0, ok);
        cold_start("cold_640", 640.0, ok);
        must_fail("fail_low", FAIL_LOW_MHZ);
        must_fail("fail_high", FAIL_HIGH_MHZ);
        reference_loss("reference_loss_searching", 1'b0, 1'b0);
        reference_loss("reference_loss_locked", 1'b1, 1'b0);
        reference_loss("reference_loss_locked_high", 1'b1, 1'b1);
        drift("drift_slow", 1.10);
        drift("drift_fast", 0.90);
        activity_fall("activity_fall_a", 1'b0, 500.0);
        hold_mask();
        hold_stuck();
        switch_count();
        strap_start();
        missing_edge();
        extra_edge();

        // a lock at a clamp, or a tie across the window, in the search
        adjacent_bands();
        search_clamp("clamp_low_band0", 1000.0 / (line_delay(2'd0, V_LOW, 1'b1) + 0.03), -1, 1.0, 1, 1'b0);
        search_clamp("clamp_low_band3", 1000.0 / (line_delay(2'd3, V_LOW, 1'b1) + 0.05), -1, 1.0, -1, 1'b1);
        search_clamp("clamp_high_band0", 1000.0 / (line_delay(2'd0, V_HIGH, 1'b1) - 0.03), -1, 1.0, -1, 1'b1);
        search_clamp("clamp_high_candidate", 690.0, 1, 1.225, 0, 1'b0);

        // band 0 slowed until it is 50 ps slow at v_high at 700 MHz, as at ss_hot
        search_clamp("fast_end_700", 700.0, 0, (1000.0 / 700.0 + 0.05) / line_delay(2'd0, V_HIGH, 1'b1), -1, 1'b1);

        // clamps in lock
        clamp_excursion("clamp_touch_run", 1.45, 300.0, 50.0, 1'b0);
        clamp_strike("clamp_touch_strike", 0.10);
        clamp_excursion("clamp_persist_run", 1.40, 400.0, 0.0, 1'b1);
    endtask

    initial begin : scenarios_run
        bit ok;
        real rate;
        $display("model: corner %s", CORNER);

        if ($test$plusargs("steering")) begin
            steering_sweep();
            $finish;
        end

        if ($test$plusargs("logic")) begin
            logic_cases();
            $display("summary assertion_failures %0d", loop.assertion_failures);
            $display("summary scenarios %0d", scenarios);
            $display("summary scenario_misses %0d%s", scenario_misses, missed_names);
            $finish;
        end

        cold_start("cold_400", 400.0, ok);
        cold_start("cold_500", 500.0, ok);
        cold_start("cold_640", 640.0, ok);

        step_response(400.0);
        step_response(500.0);
        step_response(640.0);

        // sweep in 2% steps, ending at 640 MHz
        rate = 400.0;
        for (int step = 0; step < 30 && rate < 640.0; step++) begin
            cold_start($sformatf("sweep_%0d", int'(rate)), rate, ok);
            rate = rate * 1.02;
        end
        cold_start("sweep_640", 640.0, ok);

        must_fail("fail_low", FAIL_LOW_MHZ);
        must_fail("fail_high", FAIL_HIGH_MHZ);

        rate_edge("edge_350", 350.0);
        rate_edge("edge_700", 700.0);

        tap_strike("strike_early", 3, 500.0);
        tap_strike("strike_stage6_640", 6, 640.0);
        tap_strike("strike_late", 8, 500.0);
        tap_strike("strike_late_640", 8, 640.0);

        reference_loss("reference_loss_locked", 1'b1, 1'b0);
        reference_loss("reference_loss_locked_high", 1'b1, 1'b1);
        reference_loss("reference_loss_searching", 1'b0, 1'b0);

        stopped_line("stopped_line_high", 1'b1, 2000.0);
        stopped_line("stopped_line_low", 1'b0, 2000.0);

        leakage_outage();

        drift("drift_slow", 1.10);
        drift("drift_fast", 0.90);

        for (int quarter = 0; quarter < 4; quarter++) begin
            filter_strike($sformatf("filter_strike_640_down_%0d", quarter), -FILTER_CHARGE, quarter / 4.0);
            filter_strike($sformatf("filter_strike_640_up_%0d", quarter), FILTER_CHARGE, quarter / 4.0);
        end

        activity_fall("activity_fall_a", 1'b0, 500.0);
        activity_fall("activity_fall_b_640", 1'b1, 640.0);

        clamp_lock("clamp_fast", 2'd0, 1'b1);
        clamp_lock("clamp_slow", 2'd3, 1'b0);

        long_line("long_line_band2", 2'd2);
        long_line("long_line_band3", 2'd3);

        $display("summary pulse_failures %0d", loop.pulse_failures);
        $display("summary selector_failures %0d", loop.selector_failures);
        $display("summary slot_failures %0d", loop.slot_failures);
        $display("summary short_pulses_searching %0d", loop.short_pulses_searching);
        $display("summary assertion_failures %0d", loop.assertion_failures);
        $display("summary scenarios %0d", scenarios);
        $display("summary scenario_misses %0d%s", scenario_misses, missed_names);
        $finish;
    end
endmodule

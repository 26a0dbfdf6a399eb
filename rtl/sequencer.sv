// Start-up sequencer and band search

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       restart,
    input  logic       frozen,
    input  logic       override,
    input  logic [1:0] override_band,
    input  logic       strap_override,
    input  logic [1:0] strap_band,
    input  logic       locked,
    input  logic       early,
    input  logic       late,
    input  logic       masked,
    input  logic       v_low,
    input  logic       v_high,
    input  logic       v_low_touched,
    input  logic       v_high_touched,
    input  logic       s_low_filtered,
    input  logic       s_high_filtered,
    output logic [1:0] band,
    output logic       preset,
    output logic       start,
    output logic       track,
    output logic       running,
    output logic       cal_fail,
    output logic       needs_clock
);

    localparam logic [6:0] PRESET_LAST = 7'd7;
    localparam logic [6:0] SETTLE_LAST = 7'd1;
    localparam logic [6:0] BAND_LAST   = 7'd63;
    localparam logic [2:0] CLAMP_COUNT = 3'd4;
    localparam logic [6:0] GRACE_LAST  = 7'd15;

    // A steered move holds the pump for at most 8 samples, and a hold that
    // lasts 16 drops lock. With the synchroniser's lag of 2 or 3, any recovery
    // is off the clamp within 31 samples even if none were masked, so 32
    // unmasked samples at a clamp mean the band has run out.
    localparam logic [5:0] CLAMP_PERSIST = 6'd32;

    // Samples with no clamp touched before a lock in the search counts. In the
    // run, fewer quiet samples than this between two touches count as samples
    // at the clamp.
    localparam logic [3:0] CLAMP_QUIET = 4'd8;

    typedef enum logic [3:0] {
        INIT,
        IDLE,
        PRESET,
        SETTLE,
        SEARCH,
        CONFIRM,
        RUN,
        FAIL,
        FROZEN
    } state_t;

    state_t     state, state_next, after_settle, after_settle_next;
    logic [6:0] timer, timer_next;
    logic [2:0] early_count, early_count_next, late_count, late_count_next;
    logic [1:0] band_reg, band_next, candidate, candidate_next;
    logic       has_candidate, has_candidate_next;
    logic       overridden, overridden_next;
    logic       run_locked, run_locked_next;
    logic       left_high, left_high_next;
    logic       preset_next, start_next, cal_fail_next;
    logic [5:0] clamp_count, clamp_count_next;
    logic [3:0] run_quiet, run_quiet_next;
    logic [6:0] clamp_sum;
    logic [5:0] clamp_bridged;
    logic       clamp_touched;
    logic [3:0] since_low, since_high, since_low_next, since_high_next;
    logic       low_recent, high_recent;
    logic       early_at_low, late_at_high, band_timeout;
    logic       lock_clear, too_fast, too_slow, lock_high;
    logic       high_waited, high_waited_next, high_wait_start, band_over;

    // The strap band shows from reset on, so a bench that starts in lock
    // never sees band 0.
    assign band = state == INIT ? (strap_override ? strap_band : 2'd0) : band_reg;

    // let the lock detector count only while start stays high
    assign track = start && start_next;

    assign early_at_low = early_count == CLAMP_COUNT;
    assign late_at_high = late_count == CLAMP_COUNT;
    assign band_timeout = timer == BAND_LAST;

    // A lock held at a clamp is no lock. At v_low the band is too fast, and at
    // v_high too slow. The line's gain above v_high is small, so a line coming
    // down from the preset toward a lock just inside the clamp can read locked
    // with v_high still up. The band timer restarts once at the first lock seen
    // at v_high, and only a lock still there when it runs out is too slow.
    assign lock_clear      = locked && !low_recent && !high_recent;
    assign lock_high       = locked && high_recent;
    assign high_wait_start = lock_high && !high_waited;
    assign band_over       = band_timeout && !high_wait_start;
    assign too_fast        = early_at_low || (locked && low_recent);
    assign too_slow        = late_at_high || (high_waited && band_timeout && !lock_clear);

    // A lock that holds vctrl on a clamp blocks the pump there, and the
    // comparator then rises for a period or so between samples while its
    // filtered flag stays low. So the search takes a lock only once neither
    // clamp has been touched, rises between samples included, for CLAMP_QUIET
    // samples.
    assign low_recent  = since_low != CLAMP_QUIET;
    assign high_recent = since_high != CLAMP_QUIET;

    assign since_low_next  = v_low_touched ? 4'd0 : (low_recent ? since_low + 4'd1 : since_low);
    assign since_high_next = v_high_touched ? 4'd0 : (high_recent ? since_high + 4'd1 : since_high);

    // A clamp that the line holds in the run chatters, rising for a period or
    // so between samples, which a filtered flag never shows. Every touch also
    // counts the quiet samples since the last one, and only CLAMP_QUIET quiet
    // samples in a row clear the count. The quiet samples after the last touch
    // never count, and a search starts only on a touch, so a clamp that is
    // released stops adding at once.
    assign clamp_touched = v_low_touched || v_high_touched;
    assign clamp_sum     = {1'b0, clamp_count} + {3'd0, run_quiet} + 7'd1;
    assign clamp_bridged = clamp_sum >= {1'b0, CLAMP_PERSIST} ? CLAMP_PERSIST : clamp_sum[5:0];

    // show a lock only once it is taken
    assign running = state == RUN;

    always_comb begin
        state_next         = state;
        after_settle_next  = after_settle;
        timer_next         = timer;
        band_next          = band_reg;
        candidate_next     = candidate;
        has_candidate_next = has_candidate;
        overridden_next    = overridden;
        run_locked_next    = run_locked;
        preset_next        = preset;
        start_next         = start;
        cal_fail_next      = cal_fail;
        early_count_next   = early_count;
        late_count_next    = late_count;
        left_high_next     = left_high;
        clamp_count_next   = 6'd0;
        run_quiet_next     = 4'd0;
        high_waited_next   = high_waited;

        // count unmasked samples at a clamp, line early at v_low or late at v_high
        if (!masked) begin
            if (!(early && v_low))
                early_count_next = 3'd0;
            else if (!early_at_low)
                early_count_next = early_count + 3'd1;

            // A line shorter than half the period reads late straight after the
            // preset, so late at v_high counts only once vctrl has left the clamp
            // or 16 samples have passed, time enough to pump down from the preset.
            if (!v_high)
                left_high_next = 1'b1;

            if (!(late && v_high && (left_high || timer > GRACE_LAST)))
                late_count_next = 3'd0;
            else if (!late_at_high)
                late_count_next = late_count + 3'd1;
        end

        if (frozen && state != INIT) begin
            // wait for the reference
            state_next  = FROZEN;
            preset_next = 1'b0;
            start_next  = 1'b0;
        end else if (restart || !enable) begin
            state_next    = IDLE;
            preset_next   = 1'b0;
            start_next    = 1'b0;
            cal_fail_next = 1'b0;
        end else begin
            case (state)
                INIT: begin
                    // First start. A strapped band claims lock, so it starts
                    // on the first edge out of reset with no preset or settling.
                    overridden_next = 1'b0;
                    timer_next      = 7'd0;
                    if (!frozen) begin
                        if (strap_override) begin
                            band_next  = strap_band;
                            start_next = 1'b1;
                            state_next = RUN;
                        end else begin
                            band_next         = 2'd0;
                            after_settle_next = SEARCH;
                            preset_next       = 1'b1;
                            state_next        = PRESET;
                        end
                    end
                end

                IDLE: begin
                    // restart: register override, strapped band, or search
                    timer_next         = 7'd0;
                    cal_fail_next      = 1'b0;
                    has_candidate_next = 1'b0;
                    overridden_next    = override;
                    after_settle_next  = SEARCH;
                    if (override || strap_override)
                        after_settle_next = RUN;
                    if (override) begin
                        band_next  = override_band;
                        state_next = SETTLE;
                    end else begin
                        band_next   = strap_override ? strap_band : 2'd0;
                        preset_next = 1'b1;
                        state_next  = PRESET;
                    end
                end

                PRESET: begin
                    // hold vctrl at the fast end
                    timer_next = timer + 7'd1;
                    if (timer == PRESET_LAST) begin
                        timer_next  = 7'd0;
                        preset_next = 1'b0;
                        state_next  = SETTLE;
                    end
                end

                SETTLE: begin
                    // arm the phase detector
                    timer_next = timer + 7'd1;
                    if (timer == SETTLE_LAST) begin
                        timer_next       = 7'd0;
                        run_locked_next  = 1'b0;
                        early_count_next = 3'd0;
                        late_count_next  = 3'd0;
                        left_high_next   = 1'b0;
                        high_waited_next = 1'b0;
                        start_next       = 1'b1;
                        state_next       = after_settle;
                    end
                end

                SEARCH: begin
                    // Judge the band. Nearer mid-window is ranked by the flags:
                    // inside s_low and s_high, then past one of them, and a lock
                    // at a clamp is never taken. A later band locks at a higher
                    // vctrl, so it wins over a candidate on the same side. A tie
                    // across the window (candidate below s_low, this band above
                    // s_high) goes to the candidate, because the line's gain and
                    // with it the loop bandwidth fall toward the fast end of a
                    // band (band 1 above s_high has a fifth of band 0's gain
                    // below s_low in the model's table at tt).
                    timer_next = timer + 7'd1;
                    if (high_wait_start) begin
                        high_waited_next = 1'b1;
                        timer_next       = 7'd0;
                    end
                    if (lock_clear && s_low_filtered && band_reg != 2'd3) begin
                        has_candidate_next = 1'b1;
                        candidate_next     = band_reg;
                        band_next          = band_reg + 2'd1;
                        timer_next         = 7'd0;
                        preset_next        = 1'b1;
                        start_next         = 1'b0;
                        state_next         = PRESET;
                    end else if (lock_clear && !(s_high_filtered && has_candidate)) begin
                        state_next = RUN;
                    end else if (too_fast && band_reg == 2'd3) begin
                        cal_fail_next = 1'b1;
                        start_next    = 1'b0;
                        state_next    = FAIL;
                    end else if (too_fast || (band_over && band_reg != 2'd3 && !high_waited)) begin
                        band_next   = band_reg + 2'd1;
                        timer_next  = 7'd0;
                        preset_next = 1'b1;
                        start_next  = 1'b0;
                        state_next  = PRESET;
                    end else if ((lock_clear || too_slow || band_over) && has_candidate) begin
                        band_next         = candidate;
                        after_settle_next = CONFIRM;
                        timer_next        = 7'd0;
                        preset_next       = 1'b1;
                        start_next        = 1'b0;
                        state_next        = PRESET;
                    end else if (too_slow || band_over) begin
                        cal_fail_next = 1'b1;
                        start_next    = 1'b0;
                        state_next    = FAIL;
                    end
                end

                CONFIRM: begin
                    // back in the candidate band, accept its lock
                    timer_next = timer + 7'd1;
                    if (high_wait_start) begin
                        high_waited_next = 1'b1;
                        timer_next       = 7'd0;
                    end
                    if (lock_clear) begin
                        state_next = RUN;
                    end else if (too_fast || too_slow || band_over) begin
                        cal_fail_next = 1'b1;
                        start_next    = 1'b0;
                        state_next    = FAIL;
                    end
                end

                RUN: begin
                    // Search again only when a clamp outlasts the steered
                    // recovery, counting unmasked samples. A strapped band runs
                    // unlocked from the preset level first, so only a lock that
                    // was held counts.
                    if (locked)
                        run_locked_next = 1'b1;
                    clamp_count_next = clamp_count;
                    run_quiet_next   = run_quiet;
                    if (!masked) begin
                        if (clamp_touched) begin
                            clamp_count_next = clamp_bridged;
                            run_quiet_next   = 4'd0;
                        end else if (run_quiet == CLAMP_QUIET - 4'd1) begin
                            clamp_count_next = 6'd0;
                            run_quiet_next   = 4'd0;
                        end else if (clamp_count != 6'd0) begin
                            run_quiet_next = run_quiet + 4'd1;
                        end
                    end
                    if (run_locked && !overridden && clamp_count == CLAMP_PERSIST && run_quiet == 4'd0) begin
                        start_next = 1'b0;
                        state_next = IDLE;
                    end
                end

                FROZEN: begin
                    // restart once the reference is back
                    state_next = IDLE;
                end

                default: ;
            endcase
        end
    end

    // Ask for the next clock edge only when the state changes. The request
    // takes locked and frozen, which can change between edges, and a change
    // that misses the gate's latch is taken one edge later, as by a flop
    // that misses its setup time.
    assign needs_clock = {state_next, after_settle_next, timer_next, band_next, candidate_next, has_candidate_next,
                          overridden_next, run_locked_next, preset_next, start_next, cal_fail_next, early_count_next,
                          late_count_next, left_high_next, clamp_count_next, run_quiet_next, high_waited_next,
                          since_low_next, since_high_next}
                         != {state, after_settle, timer, band_reg, candidate, has_candidate,
                             overridden, run_locked, preset, start, cal_fail, early_count,
                             late_count, left_high, clamp_count, run_quiet, high_waited,
                             since_low, since_high};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state         <= INIT;
            after_settle  <= SEARCH;
            timer         <= 7'd0;
            band_reg      <= 2'd0;
            candidate     <= 2'd0;
            has_candidate <= 1'b0;
            overridden    <= 1'b0;
            run_locked    <= 1'b0;
            preset        <= 1'b0;
            start         <= 1'b0;
            cal_fail      <= 1'b0;
            early_count   <= 3'd0;
            late_count    <= 3'd0;
            left_high     <= 1'b0;
            clamp_count   <= 6'd0;
            run_quiet     <= 4'd0;
            high_waited   <= 1'b0;
            since_low     <= 4'd0;
            since_high    <= 4'd0;
        end else begin
            state         <= state_next;
            after_settle  <= after_settle_next;
            timer         <= timer_next;
            band_reg      <= band_next;
            candidate     <= candidate_next;
            has_candidate <= has_candidate_next;
            overridden    <= overridden_next;
            run_locked    <= run_locked_next;
            preset        <= preset_next;
            start         <= start_next;
            cal_fail      <= cal_fail_next;
            early_count   <= early_count_next;
            late_count    <= late_count_next;
            left_high     <= left_high_next;
            clamp_count   <= clamp_count_next;
            run_quiet     <= run_quiet_next;
            high_waited   <= high_waited_next;
            since_low     <= since_low_next;
            since_high    <= since_high_next;
        end

endmodule

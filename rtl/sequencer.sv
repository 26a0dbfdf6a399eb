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
    input  logic       v_low_filtered,
    input  logic       v_high_filtered,
    input  logic       s_low_filtered,
    input  logic       s_high_filtered,
    output logic [1:0] band,
    output logic       preset,
    output logic       start,
    output logic       track,
    output logic       cal_fail
);

    localparam logic [6:0] PRESET_LAST = 7'd7;
    localparam logic [6:0] SETTLE_LAST = 7'd1;
    localparam logic [6:0] BAND_LAST   = 7'd63;
    localparam logic [2:0] CLAMP_COUNT = 3'd4;
    localparam logic [6:0] GRACE_LAST  = 7'd15;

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
    logic       early_at_low, late_at_high, band_timeout;

    // The strap band shows from reset on, so a bench that starts in lock
    // never sees band 0.
    assign band = state == INIT ? (strap_override ? strap_band : 2'd0) : band_reg;

    // let the lock detector count only while start stays high
    assign track = start && start_next;

    assign early_at_low = early_count == CLAMP_COUNT;
    assign late_at_high = late_count == CLAMP_COUNT;
    assign band_timeout = timer == BAND_LAST;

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
                        start_next       = 1'b1;
                        state_next       = after_settle;
                    end
                end

                SEARCH: begin
                    // judge the band
                    timer_next = timer + 7'd1;
                    if (locked && s_low_filtered && band_reg != 2'd3) begin
                        has_candidate_next = 1'b1;
                        candidate_next     = band_reg;
                        band_next          = band_reg + 2'd1;
                        timer_next         = 7'd0;
                        preset_next        = 1'b1;
                        start_next         = 1'b0;
                        state_next         = PRESET;
                    end else if (locked) begin
                        state_next = RUN;
                    end else if (early_at_low && band_reg == 2'd3) begin
                        cal_fail_next = 1'b1;
                        start_next    = 1'b0;
                        state_next    = FAIL;
                    end else if (early_at_low || (band_timeout && band_reg != 2'd3)) begin
                        band_next   = band_reg + 2'd1;
                        timer_next  = 7'd0;
                        preset_next = 1'b1;
                        start_next  = 1'b0;
                        state_next  = PRESET;
                    end else if ((late_at_high || band_timeout) && has_candidate) begin
                        band_next         = candidate;
                        after_settle_next = CONFIRM;
                        timer_next        = 7'd0;
                        preset_next       = 1'b1;
                        start_next        = 1'b0;
                        state_next        = PRESET;
                    end else if (late_at_high || band_timeout) begin
                        cal_fail_next = 1'b1;
                        start_next    = 1'b0;
                        state_next    = FAIL;
                    end
                end

                CONFIRM: begin
                    // back in the candidate band, accept its lock
                    timer_next = timer + 7'd1;
                    if (locked) begin
                        state_next = RUN;
                    end else if (early_at_low || late_at_high || band_timeout) begin
                        cal_fail_next = 1'b1;
                        start_next    = 1'b0;
                        state_next    = FAIL;
                    end
                end

                RUN: begin
                    // Search again after a loss of lock at a clamp. A strapped
                    // band runs unlocked from the preset level first, so only a
                    // lock that was held counts.
                    if (locked)
                        run_locked_next = 1'b1;
                    if (run_locked && !locked && !overridden && (v_low_filtered || v_high_filtered)) begin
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
        end

endmodule

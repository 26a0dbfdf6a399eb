// Llatik control logic

`timescale 1ns / 1ps

module llatik_logic (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       v_low,
    input  logic       v_high,
    input  logic       s_low,
    input  logic       s_high,
    input  logic       present_a,
    input  logic       present_b,
    input  logic       early,
    input  logic       late,
    input  logic       hold,
    input  logic       ref_miss,
    input  logic       switched,
    input  logic [1:0] strap_band,
    input  logic       strap_override,
    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [1:0] band,
    output logic       preset,
    output logic       start,
    output logic       freeze,
    output logic       sel_enable,
    output logic       locked,
    output logic       cal_fail,
    output logic [7:0] reg_rdata
);

    logic       reset_n, detector_clear_n;
    logic       early_synced, late_synced, hold_synced, hold_seen, hold_pending, masked;
    logic       v_low_synced, v_high_synced, s_low_synced, s_high_synced;
    logic       s_low_filtered, s_high_filtered;
    logic       v_low_seen, v_high_seen, v_low_pending, v_high_pending;
    logic [1:0] v_low_steps, v_high_steps;
    logic       miss_seen, miss_pending;
    logic       frozen, ref_lost, track, running, samples_ready;
    logic       lock_detected;
    logic       present;
    logic       lock_lost, count_clear;
    logic       enable, restart, override;
    logic [1:0] override_band;
    logic       strap_override_held, strap_override_used;
    logic [1:0] strap_band_held, strap_band_used;
    logic [3:0] hold_steps;
    logic [1:0] miss_steps;
    logic [3:0] lock_samples, unlock_samples;
    logic [7:0] switch_count;
    logic       clk_gated;
    logic       early_need, late_need, hold_need, hold_count_need, miss_count_need;
    logic       v_low_need, v_high_need, s_low_need, s_high_need, v_low_rises_need, v_high_rises_need;
    logic       s_low_filter_need, s_high_filter_need, switch_need, monitor_need;
    logic       reset_need, sample_need, detector_need, sequencer_need, registers_need;

    // Clock the logic only while some state is to change. In lock every flag
    // is quiet, and only the first stages of the synchronisers, which take
    // asynchronous inputs, see every edge of clk_div.
    clock_gate clock_gate (
        .clk(clk_div),
        .enable(early_need || late_need || hold_need || hold_count_need || miss_count_need
                || v_low_need || v_high_need || s_low_need || s_high_need || v_low_rises_need
                || v_high_rises_need || s_low_filter_need || s_high_filter_need || switch_need
                || monitor_need || reset_need || sample_need || detector_need || sequencer_need
                || registers_need),
        .clk_gated
    );

    reset_sync reset_sync (.clk(clk_gated), .rst_n, .reset_n, .needs_clock(reset_need));

    // Capture the straps on the release of rst_n, because clk_div does not
    // run in reset. While rst_n is low the pins themselves are used.
    always_ff @(posedge rst_n) begin
        strap_override_held <= strap_override;
        strap_band_held     <= strap_band;
    end

    assign strap_override_used = rst_n ? strap_override_held : strap_override;
    assign strap_band_used     = rst_n ? strap_band_held : strap_band;

    // bring the correction circuit's outputs into clk_div
    sync_bit early_sync (.clk(clk_div), .clk_gated, .reset_n, .d(early), .q(early_synced), .needs_clock(early_need));
    sync_bit late_sync  (.clk(clk_div), .clk_gated, .reset_n, .d(late),  .q(late_synced), .needs_clock(late_need));
    sync_bit hold_sync  (.clk(clk_div), .clk_gated, .reset_n, .d(hold),  .q(hold_synced), .needs_clock(hold_need));

    // Eight hold pulses can come in one clk_div period, one a reference
    // period, so the count has sixteen states.
    pulse_count #(.WIDTH(4)) hold_count (
        .clk(clk_div),
        .clk_gated,
        .reset_n,
        .d(hold),
        .steps(hold_steps),
        .seen(hold_seen),
        .pending(hold_pending),
        .needs_clock(hold_count_need)
    );

    // mask a sample when hold was high at its edge or rose since the last one
    assign masked = hold_synced || hold_seen;

    pulse_count #(.WIDTH(2)) miss_count (
        .clk(clk_div),
        .clk_gated,
        .reset_n,
        .d(ref_miss),
        .steps(miss_steps),
        .seen(miss_seen),
        .pending(miss_pending),
        .needs_clock(miss_count_need)
    );

    // bring the window comparator's flags into clk_div
    sync_bit v_low_sync  (.clk(clk_div), .clk_gated, .reset_n, .d(v_low),  .q(v_low_synced), .needs_clock(v_low_need));
    sync_bit v_high_sync (.clk(clk_div), .clk_gated, .reset_n, .d(v_high), .q(v_high_synced), .needs_clock(v_high_need));
    sync_bit s_low_sync  (.clk(clk_div), .clk_gated, .reset_n, .d(s_low),  .q(s_low_synced), .needs_clock(s_low_need));
    sync_bit s_high_sync (.clk(clk_div), .clk_gated, .reset_n, .d(s_high), .q(s_high_synced), .needs_clock(s_high_need));

    // catch a clamp that rises and falls between two samples
    pulse_count #(.WIDTH(2)) v_low_rises (
        .clk(clk_div), .clk_gated, .reset_n, .d(v_low), .steps(v_low_steps), .seen(v_low_seen),
        .pending(v_low_pending), .needs_clock(v_low_rises_need)
    );
    pulse_count #(.WIDTH(2)) v_high_rises (
        .clk(clk_div), .clk_gated, .reset_n, .d(v_high), .steps(v_high_steps), .seen(v_high_seen),
        .pending(v_high_pending), .needs_clock(v_high_rises_need)
    );

    // filter the search thresholds
    flag_filter s_low_filter (
        .clk(clk_gated), .reset_n, .d(s_low_synced), .q(s_low_filtered), .needs_clock(s_low_filter_need)
    );
    flag_filter s_high_filter (
        .clk(clk_gated), .reset_n, .d(s_high_synced), .q(s_high_filtered), .needs_clock(s_high_filter_need)
    );

    switch_counter switch_counter (
        .clk(clk_div),
        .clk_gated,
        .reset_n,
        .switched,
        .clear(count_clear),
        .count(switch_count),
        .needs_clock(switch_need)
    );

    // Two independent activity detectors watch the reference. A strike can
    // hold one of them low for about 2 ns, so only both low is a loss.
    assign present = present_a || present_b;

    ref_monitor ref_monitor (
        .clk(clk_div),
        .clk_gated,
        .rst_n,
        .reset_n,
        .present,
        .freeze,
        .frozen,
        .ref_lost,
        .needs_clock(monitor_need)
    );

    // Count no sample that still holds a synchroniser's reset value, because a
    // strapped start reaches RUN before early and late have passed through.
    reset_sync sample_sync (.clk(clk_gated), .rst_n(reset_n), .reset_n(samples_ready), .needs_clock(sample_need));

    // freeze or ref_miss clears the lock detector at once
    assign detector_clear_n = reset_n && !freeze && !ref_miss && !miss_pending;

    lock_detector lock_detector (
        .clk(clk_gated),
        .clear_n(detector_clear_n),
        .active(track && samples_ready),
        .early(early_synced),
        .late(late_synced),
        .masked,
        .lock_samples,
        .unlock_samples,
        .locked(lock_detected),
        .lock_lost,
        .needs_clock(detector_need)
    );

    sequencer sequencer (
        .clk(clk_gated),
        .reset_n,
        .enable,
        .restart,
        .frozen,
        .override,
        .override_band,
        .strap_override(strap_override_used),
        .strap_band(strap_band_used),
        .locked(lock_detected),
        .early(early_synced),
        .late(late_synced),
        .masked,
        .v_low(v_low_synced),
        .v_high(v_high_synced),
        .v_low_touched(v_low_synced || v_low_seen),
        .v_high_touched(v_high_synced || v_high_seen),
        .s_low_filtered,
        .s_high_filtered,
        .band,
        .preset,
        .start,
        .track,
        .running,
        .cal_fail,
        .needs_clock(sequencer_need)
    );

    // A lock that the search has not taken, at a clamp or in a band it leaves,
    // must not reach the pins or the selector.
    assign locked = lock_detected && running;

    registers registers (
        .clk(clk_gated),
        .reset_n,
        .strapped(strap_override_used),
        .reg_addr,
        .reg_wdata,
        .reg_write,
        .locked,
        .lock_lost(lock_lost && running),
        .ref_lost,
        .ref_missed(miss_seen),
        .cal_fail,
        .band,
        .switch_count,
        .enable,
        .restart,
        .override,
        .override_band,
        .lock_samples,
        .unlock_samples,
        .count_clear,
        .reg_rdata,
        .needs_clock(registers_need)
    );

    assign sel_enable = locked && !freeze;

endmodule

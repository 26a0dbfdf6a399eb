// Llatik control logic

`timescale 1ns / 1ps

module llatik_logic (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       v_low,
    input  logic       v_high,
    input  logic       early,
    input  logic       late,
    input  logic       hold,
    input  logic       ref_miss,
    input  logic       switched,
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
    logic       early_synced, late_synced, hold_caught;
    logic       lock_lost, count_clear;
    logic       enable, restart, override;
    logic [1:0] override_band;
    logic [3:0] lock_samples, unlock_samples;
    logic [7:0] switch_count;

    reset_sync reset_sync (.clk(clk_div), .rst_n, .reset_n);

    // bring the correction circuit's outputs into clk_div
    sync_bit early_sync (.clk(clk_div), .reset_n, .d(early), .q(early_synced));
    sync_bit late_sync  (.clk(clk_div), .reset_n, .d(late),  .q(late_synced));
    pulse_catch hold_catch (.clk(clk_div), .reset_n, .d(hold), .q(hold_caught));

    switch_counter switch_counter (
        .clk(clk_div),
        .reset_n,
        .switched,
        .clear(count_clear),
        .count(switch_count)
    );

    ref_monitor ref_monitor (.clk(clk_div), .reset_n, .ref_miss, .freeze);

    // freeze clears the lock detector at once and holds it clear until released
    assign detector_clear_n = reset_n && !freeze;

    lock_detector lock_detector (
        .clk(clk_div),
        .clear_n(detector_clear_n),
        .active(start),
        .early(early_synced),
        .late(late_synced),
        .hold(hold_caught),
        .lock_samples,
        .unlock_samples,
        .locked,
        .lock_lost
    );

    sequencer sequencer (
        .clk(clk_div),
        .reset_n,
        .enable,
        .restart,
        .override,
        .override_band,
        .band,
        .preset,
        .start
    );

    registers registers (
        .clk(clk_div),
        .reset_n,
        .reg_addr,
        .reg_wdata,
        .reg_write,
        .locked,
        .lock_lost,
        .freeze,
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
        .reg_rdata
    );

    assign sel_enable = locked && !freeze;
    assign cal_fail   = 1'b0;

endmodule

// Reference monitor

`timescale 1ns / 1ps

module ref_monitor (
    input  logic clk,
    input  logic clk_gated,
    input  logic rst_n,
    input  logic reset_n,
    input  logic present,
    output logic freeze,
    output logic frozen,
    output logic ref_lost,
    output logic needs_clock
);

    localparam logic [4:0] RETURN_LAST = 5'd31;

    logic present_synced, waiting, thawed;
    logic fall_pending;
    logic [2:0] fall_steps;
    logic [4:0] return_count, return_next;
    logic       waiting_next;
    logic       falls_need, sync_need, thaw_need;

    // Count falls of present on its own edge, because clk_div stops with the
    // reference. Eight states cover repeated short bursts between clock edges.
    pulse_count #(.WIDTH(3)) present_falls (
        .clk,
        .clk_gated,
        .reset_n,
        .d(!present),
        .steps(fall_steps),
        .seen(ref_lost),
        .pending(fall_pending),
        .needs_clock(falls_need)
    );

    sync_bit present_sync (.clk, .clk_gated, .reset_n, .d(present), .q(present_synced), .needs_clock(sync_need));

    // wait for 32 cycles of clk_div with the reference back
    always_comb begin
        waiting_next = waiting;
        return_next  = return_count;
        if (ref_lost) begin
            waiting_next = 1'b1;
            return_next  = 5'd0;
        end else if (waiting) begin
            if (!present_synced)
                return_next = 5'd0;
            else if (return_count == RETURN_LAST)
                waiting_next = 1'b0;
            else
                return_next = return_count + 5'd1;
        end
    end

    always_ff @(posedge clk_gated or negedge reset_n)
        if (!reset_n) begin
            waiting      <= 1'b0;
            return_count <= 5'd0;
        end else begin
            waiting      <= waiting_next;
            return_count <= return_next;
        end

    // Take present straight into freeze so the pump is held without a clock.
    // The terms overlap, so freeze has no gap before the wait starts.
    assign freeze = !present || fall_pending || waiting;

    // Set frozen at once and release it on clk_div. It is reset from the rst_n
    // pin, so after reset it falls on the same edge as reset_n and holds no
    // start back.
    reset_sync freeze_sync (.clk(clk_gated), .rst_n(rst_n && !freeze), .reset_n(thawed), .needs_clock(thaw_need));
    assign frozen = !thawed;

    assign needs_clock = falls_need || sync_need || thaw_need
                         || waiting_next != waiting || return_next != return_count;

endmodule

// Switchover counter

`timescale 1ns / 1ps

// Each edge of switched is one switchover. Rises and falls are counted apart,
// so the count does not depend on the level of switched when reset ends, and
// up to three of each within one clk_div period count.
module switch_counter (
    input  logic       clk,
    input  logic       clk_gated,
    input  logic       reset_n,
    input  logic       switched,
    input  logic       clear,
    output logic [7:0] count,
    output logic       needs_clock
);

    logic [1:0] rise_steps, fall_steps;
    logic       rise_seen, rise_pending, fall_seen, fall_pending;
    logic [8:0] sum;
    logic [7:0] count_next;
    logic       rises_need, falls_need;

    pulse_count #(.WIDTH(2)) rises (
        .clk,
        .clk_gated,
        .reset_n,
        .d(switched),
        .steps(rise_steps),
        .seen(rise_seen),
        .pending(rise_pending),
        .needs_clock(rises_need)
    );

    pulse_count #(.WIDTH(2)) falls (
        .clk,
        .clk_gated,
        .reset_n,
        .d(!switched),
        .steps(fall_steps),
        .seen(fall_seen),
        .pending(fall_pending),
        .needs_clock(falls_need)
    );

    assign sum = {1'b0, count} + {7'b0, rise_steps} + {7'b0, fall_steps};

    // accumulate, saturating at 255
    always_comb
        if (clear)
            count_next = 8'd0;
        else if (sum[8])
            count_next = 8'hff;
        else
            count_next = sum[7:0];

    assign needs_clock = rises_need || falls_need || count_next != count;

    always_ff @(posedge clk_gated or negedge reset_n)
        if (!reset_n)
            count <= 8'd0;
        else
            count <= count_next;

endmodule

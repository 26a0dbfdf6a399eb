// Switchover counter

`timescale 1ns / 1ps

// Each edge of switched is one switchover. Rises and falls are counted apart,
// so the count does not depend on the level of switched when reset ends, and
// up to three of each within one clk_div period count.
module switch_counter (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       switched,
    input  logic       clear,
    output logic [7:0] count
);

    logic [1:0] rise_steps, fall_steps;
    logic       rise_seen, rise_pending, fall_seen, fall_pending;
    logic [8:0] sum;

    pulse_count #(.WIDTH(2)) rises (
        .clk,
        .reset_n,
        .d(switched),
        .steps(rise_steps),
        .seen(rise_seen),
        .pending(rise_pending)
    );

    pulse_count #(.WIDTH(2)) falls (
        .clk,
        .reset_n,
        .d(!switched),
        .steps(fall_steps),
        .seen(fall_seen),
        .pending(fall_pending)
    );

    assign sum = {1'b0, count} + {7'b0, rise_steps} + {7'b0, fall_steps};

    // accumulate, saturating at 255
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            count <= 8'd0;
        else if (clear)
            count <= 8'd0;
        else if (sum[8])
            count <= 8'hff;
        else
            count <= sum[7:0];

endmodule

// Two-flop synchronizer

`timescale 1ns / 1ps

module sync_bit (
    input  logic clk,
    input  logic clk_gated,
    input  logic reset_n,
    input  logic d,
    output logic q,
    output logic needs_clock
);

    logic first;

    // take the asynchronous input on every edge
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            first <= 1'b0;
        else
            first <= d;

    // pass it on only when it has changed
    assign needs_clock = first != q;

    always_ff @(posedge clk_gated or negedge reset_n)
        if (!reset_n)
            q <= 1'b0;
        else
            q <= first;

endmodule

// Pulse catcher

`timescale 1ns / 1ps

// q follows d at once and stays up until two clocks after the last rising
// edge of d, so a pulse shorter than a clock period is never missed. Each
// edge of d toggles a flop, and the clock side waits until it has seen the
// toggle. Every flop has one asynchronous reset, so q is known in reset even
// while the divider holds the clock still.
module pulse_catch (
    input  logic clk,
    input  logic reset_n,
    input  logic d,
    output logic q
);

    logic       toggle;
    logic [1:0] seen;

    always_ff @(posedge d or negedge reset_n)
        if (!reset_n)
            toggle <= 1'b0;
        else
            toggle <= !toggle;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            seen <= 2'b00;
        else
            seen <= {seen[0], toggle};

    assign q = d || (toggle != seen[0]) || (seen[0] != seen[1]);

endmodule

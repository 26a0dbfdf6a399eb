// Pulse catcher

`timescale 1ns / 1ps

// Set asynchronously by d and released two clocks after d falls, so a pulse
// shorter than a clock period is never missed. Reset is synchronous because
// the kit flop has one asynchronous control, and the clock runs during reset.
module pulse_catch (
    input  logic clk,
    input  logic reset_n,
    input  logic d,
    output logic q
);

    logic [1:0] stages;

    always_ff @(posedge clk or posedge d)
        if (d)
            stages <= 2'b11;
        else if (!reset_n)
            stages <= 2'b00;
        else
            stages <= {stages[0], 1'b0};

    assign q = stages[1];

endmodule

// Two-flop synchronizer

`timescale 1ns / 1ps

module sync_bit (
    input  logic clk,
    input  logic reset_n,
    input  logic d,
    output logic q
);

    logic [1:0] stages;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            stages <= 2'b00;
        else
            stages <= {stages[0], d};

    assign q = stages[1];

endmodule

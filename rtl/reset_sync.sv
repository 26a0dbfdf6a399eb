// Reset synchronizer

`timescale 1ns / 1ps

module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic reset_n,
    output logic needs_clock
);

    logic [1:0] stages;

    // ask for clock edges only until the release has passed through
    assign needs_clock = stages != 2'b11;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            stages <= 2'b00;
        else
            stages <= {stages[0], 1'b1};

    assign reset_n = stages[1];

endmodule

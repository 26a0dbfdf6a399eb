// Flag filter

`timescale 1ns / 1ps

// The output follows the synchronised flag only after SAMPLES equal samples
// in a row, so a comparator that chatters at its threshold holds its last
// settled value.
module flag_filter #(
    parameter int SAMPLES = 4
) (
    input  logic clk,
    input  logic reset_n,
    input  logic d,
    output logic q
);

    logic [SAMPLES-1:0] history;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            history <= '0;
            q       <= 1'b0;
        end else begin
            history <= {history[SAMPLES-2:0], d};
            if (&history)
                q <= 1'b1;
            else if (~|history)
                q <= 1'b0;
        end

endmodule

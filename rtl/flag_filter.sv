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
    output logic q,
    output logic needs_clock
);

    logic [SAMPLES-1:0] history, history_next;
    logic               q_next;

    assign history_next = {history[SAMPLES-2:0], d};
    assign q_next       = &history ? 1'b1 : (~|history ? 1'b0 : q);

    // ask for the next clock edge only when the state changes
    assign needs_clock = history_next != history || q_next != q;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            history <= '0;
            q       <= 1'b0;
        end else begin
            history <= history_next;
            q       <= q_next;
        end

endmodule

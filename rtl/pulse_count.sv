// Pulse counter

`timescale 1ns / 1ps

// Every rising edge of d steps a Gray counter clocked by d itself, and the
// clock side synchronises the count. Two pulses between clock edges therefore
// still read as a change, which a single toggle would cancel. The count needs
// more states than the pulses that can come in one clock period.
module pulse_count #(
    parameter int WIDTH = 2
) (
    input  logic clk,
    input  logic clk_gated,
    input  logic reset_n,
    input  logic d,
    output logic [WIDTH-1:0] steps,
    output logic seen,
    output logic pending,
    output logic needs_clock
);

    logic [WIDTH-1:0] count, first, second, last;

    function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] gray);
        logic [WIDTH-1:0] binary;
        binary[WIDTH-1] = gray[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            binary[i] = binary[i+1] ^ gray[i];
        return binary;
    endfunction

    function automatic logic [WIDTH-1:0] gray_next(input logic [WIDTH-1:0] gray);
        logic [WIDTH-1:0] binary;
        binary = to_binary(gray) + WIDTH'(1);
        return binary ^ (binary >> 1);
    endfunction

    // count edges of d
    always_ff @(posedge d or negedge reset_n)
        if (!reset_n)
            count <= '0;
        else
            count <= gray_next(count);

    // synchronise
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            first <= '0;
        else
            first <= count;

    // Clock the second stage and the last value seen only while the count
    // moves, because first alone takes the asynchronous count.
    assign needs_clock = first != second || second != last;

    always_ff @(posedge clk_gated or negedge reset_n)
        if (!reset_n) begin
            second <= '0;
            last   <= '0;
        end else begin
            second <= first;
            last   <= second;
        end

    // seen lines up with a flag sampled on the same edge through sync_bit
    assign steps = to_binary(second) - to_binary(last);
    assign seen  = second != last;

    // pending covers the whole crossing, for asynchronous use only
    assign pending = count != first || first != second || seen;

endmodule

// Reference monitor

`timescale 1ns / 1ps

module ref_monitor (
    input  logic clk,
    input  logic reset_n,
    input  logic ref_miss,
    output logic freeze
);

    localparam logic [4:0] QUIET_LAST = 5'd31;

    logic       miss_held, release_wait;
    logic [4:0] quiet_count;

    // catch ref_miss while clk_div is stopped
    pulse_catch miss_catch (.clk, .reset_n, .d(ref_miss), .q(miss_held));

    // wait 32 cycles of clk_div with the reference back
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            release_wait <= 1'b0;
            quiet_count  <= 5'd0;
        end else if (miss_held) begin
            release_wait <= 1'b1;
            quiet_count  <= 5'd0;
        end else if (release_wait) begin
            quiet_count <= quiet_count + 5'd1;
            if (quiet_count == QUIET_LAST)
                release_wait <= 1'b0;
        end

    // Pass ref_miss straight through to avoid a flop delay at the strike of an
    // outage. The three terms overlap, so freeze has no gap on release.
    assign freeze = ref_miss || miss_held || release_wait;

endmodule

// Switchover counter

`timescale 1ns / 1ps

// Each edge of switched is one switchover. Rising and falling edges toggle
// their own flop, so the pair steps through a Gray code that is safe to
// synchronise, and up to three switchovers within one clk_div period count.
module switch_counter (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       switched,
    input  logic       clear,
    output logic [7:0] count
);

    logic rise_toggle, fall_toggle;
    logic rise_synced, fall_synced;
    logic [1:0] phase, last_phase, step;
    logic [8:0] sum;

    // toggle on each edge
    always_ff @(posedge switched or negedge reset_n)
        if (!reset_n)
            rise_toggle <= 1'b0;
        else
            rise_toggle <= ~rise_toggle;

    always_ff @(negedge switched or negedge reset_n)
        if (!reset_n)
            fall_toggle <= 1'b0;
        else
            fall_toggle <= ~fall_toggle;

    sync_bit rise_sync (.clk, .reset_n, .d(rise_toggle), .q(rise_synced));
    sync_bit fall_sync (.clk, .reset_n, .d(fall_toggle), .q(fall_synced));

    // convert Gray to binary and take the difference
    assign phase = {fall_synced, fall_synced ^ rise_synced};
    assign step  = phase - last_phase;
    assign sum   = {1'b0, count} + {7'b0, step};

    // accumulate, saturating at 255
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            last_phase <= 2'b00;
            count      <= 8'd0;
        end else begin
            last_phase <= phase;
            if (clear)
                count <= 8'd0;
            else if (sum[8])
                count <= 8'hff;
            else
                count <= sum[7:0];
        end

endmodule

// Lock detector

`timescale 1ns / 1ps

module lock_detector (
    input  logic       clk,
    input  logic       clear_n,
    input  logic       active,
    input  logic       early,
    input  logic       late,
    input  logic       masked,
    input  logic [3:0] lock_samples,
    input  logic [3:0] unlock_samples,
    output logic       locked,
    output logic       lock_lost
);

    // A hold that sticks must not keep locked high for good, so only this
    // many samples in a row are masked and the next one drops lock.
    localparam logic [4:0] MASK_LIMIT = 5'd16;

    logic [3:0] inside_count, outside_count;
    logic [4:0] mask_count;
    logic       in_window;

    assign in_window = !early && !late;

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) begin
            locked        <= 1'b0;
            lock_lost     <= 1'b0;
            inside_count  <= 4'd0;
            outside_count <= 4'd0;
            mask_count    <= 5'd0;
        end else begin
            lock_lost <= 1'b0;

            if (!active) begin
                // start afresh while the loop is idle
                locked        <= 1'b0;
                inside_count  <= 4'd0;
                outside_count <= 4'd0;
                mask_count    <= 5'd0;
            end else if (masked) begin
                // skip masked samples, drop lock on a long hold
                if (mask_count == MASK_LIMIT) begin
                    locked        <= 1'b0;
                    lock_lost     <= locked;
                    inside_count  <= 4'd0;
                    outside_count <= 4'd0;
                end else begin
                    mask_count <= mask_count + 5'd1;
                end
            end else begin
                mask_count <= 5'd0;

                if (in_window) begin
                    // count samples inside the window
                    outside_count <= 4'd0;
                    if (!locked) begin
                        if (inside_count >= lock_samples) begin
                            locked       <= 1'b1;
                            inside_count <= 4'd0;
                        end else begin
                            inside_count <= inside_count + 4'd1;
                        end
                    end
                end else begin
                    // count samples outside the window
                    inside_count <= 4'd0;
                    if (locked) begin
                        if (outside_count >= unlock_samples) begin
                            locked        <= 1'b0;
                            lock_lost     <= 1'b1;
                            outside_count <= 4'd0;
                        end else begin
                            outside_count <= outside_count + 4'd1;
                        end
                    end
                end
            end
        end

endmodule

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
    output logic       lock_lost,
    output logic       needs_clock
);

    // A hold that sticks must not keep locked high for good, so only this
    // many samples in a row are masked and the next one drops lock.
    localparam logic [4:0] MASK_LIMIT = 5'd16;

    logic [3:0] inside_count, outside_count, inside_next, outside_next;
    logic [4:0] mask_count, mask_next;
    logic       locked_next, lost_next;
    logic       in_window;

    assign in_window = !early && !late;

    always_comb begin
        locked_next  = locked;
        lost_next    = 1'b0;
        inside_next  = inside_count;
        outside_next = outside_count;
        mask_next    = mask_count;

        if (!active) begin
            // start afresh while the loop is idle
            locked_next  = 1'b0;
            inside_next  = 4'd0;
            outside_next = 4'd0;
            mask_next    = 5'd0;
        end else if (masked) begin
            // skip masked samples, drop lock on a long hold
            if (mask_count == MASK_LIMIT) begin
                locked_next  = 1'b0;
                lost_next    = locked;
                inside_next  = 4'd0;
                outside_next = 4'd0;
            end else begin
                mask_next = mask_count + 5'd1;
            end
        end else begin
            mask_next = 5'd0;

            if (in_window) begin
                // count samples inside the window
                outside_next = 4'd0;
                if (!locked) begin
                    if (inside_count >= lock_samples) begin
                        locked_next = 1'b1;
                        inside_next = 4'd0;
                    end else begin
                        inside_next = inside_count + 4'd1;
                    end
                end
            end else begin
                // count samples outside the window
                inside_next = 4'd0;
                if (locked) begin
                    if (outside_count >= unlock_samples) begin
                        locked_next  = 1'b0;
                        lost_next    = 1'b1;
                        outside_next = 4'd0;
                    end else begin
                        outside_next = outside_count + 4'd1;
                    end
                end
            end
        end
    end

    // ask for the next clock edge only when the state changes
    assign needs_clock = {locked_next, lost_next, inside_next, outside_next, mask_next}
                         != {locked, lock_lost, inside_count, outside_count, mask_count};

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) begin
            locked        <= 1'b0;
            lock_lost     <= 1'b0;
            inside_count  <= 4'd0;
            outside_count <= 4'd0;
            mask_count    <= 5'd0;
        end else begin
            locked        <= locked_next;
            lock_lost     <= lost_next;
            inside_count  <= inside_next;
            outside_count <= outside_next;
            mask_count    <= mask_next;
        end

endmodule

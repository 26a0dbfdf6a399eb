// Start-up sequencer

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       restart,
    input  logic       override,
    input  logic [1:0] override_band,
    output logic [1:0] band,
    output logic       preset,
    output logic       start
);

    localparam logic [2:0] PRESET_LAST = 3'd7;
    localparam logic [2:0] SETTLE_LAST = 3'd1;

    typedef enum logic [1:0] {
        IDLE,
        PRESET,
        SETTLE,
        RUN
    } state_t;

    state_t     state;
    logic [2:0] timer;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state  <= IDLE;
            timer  <= 3'd0;
            band   <= 2'd0;
            preset <= 1'b0;
            start  <= 1'b0;
        end else if (restart || !enable) begin
            state  <= IDLE;
            timer  <= 3'd0;
            preset <= 1'b0;
            start  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    // take the override band, or preset in band 0
                    timer <= 3'd0;
                    if (override) begin
                        band  <= override_band;
                        state <= SETTLE;
                    end else begin
                        band   <= 2'd0;
                        preset <= 1'b1;
                        state  <= PRESET;
                    end
                end

                PRESET: begin
                    // hold vctrl at the fast end
                    timer <= timer + 3'd1;
                    if (timer == PRESET_LAST) begin
                        timer  <= 3'd0;
                        preset <= 1'b0;
                        state  <= SETTLE;
                    end
                end

                SETTLE: begin
                    // arm the phase detector
                    timer <= timer + 3'd1;
                    if (timer == SETTLE_LAST) begin
                        timer <= 3'd0;
                        start <= 1'b1;
                        state <= RUN;
                    end
                end

                default: ;
            endcase
        end

endmodule

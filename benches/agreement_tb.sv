// Period step on the loop model

`timescale 1ns / 1fs

module agreement_tb;
    import model_parameters::*;
    import agreement_settings::*;

    logic       reference = 1'b0;
    logic       rst_n = 1'b1;
    logic       power_on = 1'b1;
    logic [1:0] strap_band = BAND;
    logic       strap_override = 1'b1;
    real        period = PERIOD;

    bit  running = 1'b0;
    bit  listing = 1'b0;
    int  rises = 0;
    int  align_rise = -1;

    loop_model loop (.reference, .rst_n, .strap_band, .strap_override, .power_on, .period);

    // Reference, one step longer from the rise after the aligned one. The
    // vctrl of the aligned state is set an eighth of a half period before the
    // aligned rise, so that edge crosses the whole line at the new vctrl while
    // the edge before it has already left the last stage.
    always begin
        if (running) begin
            reference = 1'b1;
            rises++;
            if (align_rise > 0 && rises > align_rise)
                period = PERIOD + STEP;
            if (listing)
                $display("reference %0.6f", $realtime);
            #(period / 2.0);
            reference = 1'b0;
            if (rises + 1 == align_rise) begin
                #(period / 2.0 - period / 16.0);
                loop.pump.set(ALIGN_VCTRL);
                $display("agreement_align vctrl=%0.6f", loop.vctrl);
                #(period / 16.0);
            end else
                #(period / 2.0);
        end else
            #0.5;
    end

    // List the edges and flags that the bench compares
    always @(posedge loop.ph0)
        if (listing)
            $display("ph0 %0.6f", $realtime);

    always @(posedge loop.hold)
        if (listing)
            $display("hold %0.6f", $realtime);

    always @(loop.switched)
        if (listing)
            $display("switched %0.6f", $realtime);

    always @(loop.locked)
        if (listing)
            $display("locked %0.6f %0d", $realtime, loop.locked);

    initial begin : run
        // power up strapped, the line a little early so the detector arms cleanly
        rst_n = 1'b0;
        #(1.0);
        loop.pump.set(START_VCTRL);
        #(1.0);
        power_on = 1'b0;
        running = 1'b1;
        #(20.0 * PERIOD);
        rst_n = 1'b1;

        // settle in lock
        #(SETTLE_PERIODS * PERIOD);
        $display("agreement_lock band=%0d vctrl=%0.6f locked=%0d", loop.band, loop.vctrl, loop.locked);

        // align, step, and list the response
        @(posedge reference);
        align_rise = rises + LEAD_PERIODS + 1;
        listing = 1'b1;
        #((LEAD_PERIODS + AFTER_PERIODS) * (PERIOD + STEP));
        listing = 1'b0;
        $display("agreement_end band=%0d vctrl=%0.6f locked=%0d assertions=%0d",
                 loop.band, loop.vctrl, loop.locked, loop.assertion_failures);
        $finish;
    end
endmodule

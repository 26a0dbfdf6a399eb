// Logic unit test

`timescale 1ns / 1ps

module logic_test;

    localparam real PERIOD = 16.0;

    logic       clk_div = 1'b0;
    logic       rst_n = 1'b0;
    logic       v_low = 1'b0, v_high = 1'b0;
    logic       early = 1'b1, late = 1'b0;
    logic       hold = 1'b0, ref_miss = 1'b0, switched = 1'b0;
    logic [1:0] reg_addr = 2'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_write = 1'b0;
    logic [1:0] band;
    logic       preset, start, freeze, sel_enable, locked, cal_fail;
    logic [7:0] reg_rdata;

    // Icarus 13 reports a concatenation of known vectors as unknown, so the
    // outputs are gathered into one vector before $isunknown.
    logic [15:0] outputs;
    assign outputs = {band, preset, start, freeze, sel_enable, locked, cal_fail, reg_rdata};

    int passed = 0;
    int failed = 0;

    llatik_logic dut (.*);

    always #(PERIOD / 2) clk_div = ~clk_div;

    task automatic check(input string name, input logic condition);
        if (condition === 1'b1) begin
            passed++;
            $display("pass  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s at %0t ns", name, $time);
        end
    endtask

    // Drive the port away from the rising edge, as the analog domain does.
    task automatic cycles(input int count);
        repeat (count) @(posedge clk_div);
        #(PERIOD / 4);
    endtask

    task automatic write_register(input logic [1:0] address, input logic [7:0] data);
        reg_addr  = address;
        reg_wdata = data;
        reg_write = 1'b1;
        cycles(1);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [1:0] address, output logic [7:0] data);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    task automatic toggle_switched(input real gap);
        #(gap) switched = ~switched;
    endtask

    logic [7:0] value;
    int         count;

    initial begin
        $display("logic unit test");

        // reset
        cycles(3);
        check("outputs known in reset", !$isunknown(outputs));
        rst_n = 1'b1;
        cycles(2);
        read_register(2'd0, value);
        check("control resets to disabled", value == 8'h00);
        read_register(2'd3, value);
        check("lock counts reset to 16 and 4", value == 8'h3f);
        check("start low after reset", !start && !locked && !freeze && !cal_fail);
        cycles(4);
        check("no preset while disabled", !preset && !start);

        // enable, then preset in band 0 and start
        write_register(2'd0, 8'h01);
        wait (preset);
        #1;
        check("preset in band 0", band == 2'd0 && !start);
        count = 0;
        while (preset) begin
            @(posedge clk_div);
            #1;
            count++;
        end
        check("preset lasts 8 cycles", count == 8);
        cycles(1);
        check("start low one cycle after preset", !start);
        cycles(1);
        check("start two cycles after preset", start);

        // lock after 16 samples in the window
        early = 1'b0;
        cycles(2);
        count = 0;
        while (!locked && count < 40) begin
            cycles(1);
            count++;
        end
        check("locked after 16 samples plus 2 of synchronizer", count == 16);
        check("sel_enable follows locked", sel_enable);

        // drop lock after 4 samples outside
        late = 1'b1;
        cycles(2 + 3);
        check("still locked after 3 late samples", locked);
        cycles(1);
        check("unlocked after 4 late samples", !locked);
        cycles(1);
        read_register(2'd1, value);
        check("sticky loss of lock set", value[1] && !value[0]);
        write_register(2'd1, 8'h02);
        read_register(2'd1, value);
        check("sticky loss of lock cleared by 1", !value[1]);

        // hold freezes the count
        late = 1'b0;
        cycles(2 + 16);
        check("locked again", locked);
        hold = 1'b1;
        late = 1'b1;
        cycles(10);
        check("hold keeps lock through late samples", locked);
        late = 1'b0;
        cycles(3);
        hold = 1'b0;
        cycles(5);
        check("locked after hold", locked);

        // short hold pulse between edges still masks the samples
        #2 hold = 1'b1;
        late = 1'b1;
        #3 hold = 1'b0;
        cycles(1);
        late = 1'b0;
        cycles(6);
        check("short hold pulse caught", locked);

        // long hold drops lock
        hold = 1'b1;
        cycles(16);
        check("locked through 16 held samples", locked);
        cycles(2);
        check("unlocked after 17 held samples", !locked);
        read_register(2'd1, value);
        check("long hold sets loss of lock", value[1]);
        hold = 1'b0;
        write_register(2'd1, 8'h02);

        // short lock counts
        write_register(2'd3, 8'h11);
        read_register(2'd3, value);
        check("lock counts read back", value == 8'h11);
        cycles(4);
        check("lock after 2 samples", locked);

        // loss of reference clears lock at once
        #2 ref_miss = 1'b1;
        #1;
        check("ref_miss sets freeze at once", freeze);
        check("ref_miss clears locked at once", !locked && !sel_enable);
        #5 ref_miss = 1'b0;
        cycles(33);
        check("freeze held 32 cycles after ref_miss", freeze);
        cycles(2);
        check("freeze released", !freeze);
        check("no lock at release", !locked);
        cycles(2);
        check("fresh lock after 2 samples", locked);
        read_register(2'd1, value);
        check("sticky loss of reference set", value[2]);
        write_register(2'd1, 8'h04);
        read_register(2'd1, value);
        check("sticky loss of reference cleared", !value[2]);

        // band override re-runs the sequence without preset
        write_register(2'd0, 8'h15);
        cycles(1);
        check("override drops start", !start);
        count = 0;
        while (!start && count < 10) begin
            check("no preset under override", !preset);
            cycles(1);
            count++;
        end
        check("start 4 cycles after override write", count == 3);
        check("override band 2", band == 2'd2);
        read_register(2'd0, value);
        check("control reads override", value == 8'h15);
        read_register(2'd1, value);
        check("status shows band 2", value[5:4] == 2'd2);

        // restart bit clears itself
        write_register(2'd0, 8'h17);
        read_register(2'd0, value);
        check("restart reads 0", value == 8'h15);
        cycles(1);
        check("restart drops start", !start);
        cycles(3);
        check("start after restart", start);

        // switchover count, back to back
        toggle_switched(1.0);
        cycles(2);
        toggle_switched(2.0);
        toggle_switched(5.0);
        cycles(2);
        toggle_switched(1.0);
        toggle_switched(4.0);
        toggle_switched(4.0);
        cycles(4);
        read_register(2'd2, value);
        check("six switchovers counted", value == 8'd6);
        write_register(2'd2, 8'h00);
        cycles(1);
        read_register(2'd2, value);
        check("count cleared by write", value == 8'd0);
        repeat (300) begin
            toggle_switched(2.0);
            cycles(1);
        end
        cycles(3);
        read_register(2'd2, value);
        check("count saturates at 255", value == 8'd255);

        // enable low holds the loop idle
        write_register(2'd0, 8'h14);
        cycles(2);
        check("enable low drops start and lock", !start && !locked);
        write_register(2'd0, 8'h15);
        cycles(4);
        check("enable high restarts", start);
        check("cal_fail stays low", !cal_fail);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule

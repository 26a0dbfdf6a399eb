// Logic reset test

`timescale 1ns / 1ps

module reset_test;

    localparam real PERIOD = 16.0;

    logic       clk_div = 1'b0;
    logic       rst_n = 1'b1;
    logic       v_low, v_high, s_low, s_high, present;
    logic       early, late, hold, ref_miss, switched;
    logic [1:0] strap_band;
    logic       strap_override;
    logic [1:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_write;
    logic [1:0] band;
    logic       preset, start, freeze, sel_enable, locked, cal_fail;
    logic [7:0] reg_rdata;

    logic [15:0] outputs;
    assign outputs = {band, preset, start, freeze, sel_enable, locked, cal_fail, reg_rdata};

    logic [15:0] ever_unknown = '0;
    logic [15:0] ever_checked = '0;
    logic [15:0] known;
    int checks = 0;
    logic preset_seen = 1'b0, start_seen = 1'b0, locked_seen = 1'b0;

    llatik_logic dut (.*, .present_a(present), .present_b(present));

    always #(PERIOD / 2) clk_div = !clk_div;

    // mark unknown output bits
    task automatic check(input string when);
        int bits = 0;
        for (int i = 0; i < $bits(outputs); i++) begin
            ever_checked[i] = 1'b1;
            if ($isunknown(outputs[i])) begin
                ever_unknown[i] = 1'b1;
                bits++;
            end
        end
        if (bits > 0) $display("reset_test: %0d unknown output bits %s: %b", bits, when, outputs);
        checks++;
    endtask

    initial begin
        $display("reset_test: reset, then preset, search and lock with no register write");

        // assert reset before the first clock edge, inputs idle
        {v_low, v_high, s_low, s_high, early, late, hold, ref_miss, switched} = '0;
        {strap_band, strap_override} = '0;
        {reg_addr, reg_wdata, reg_write} = '0;
        present = 1'b1;
        early   = 1'b1;
        #1 rst_n = 1'b0;
        #1 check("at reset, before any clock edge");
        repeat (3) @(negedge clk_div);
        check("in reset");

        // release and run through preset and search
        @(negedge clk_div) rst_n = 1'b1;
        for (int cycle = 0; cycle < 80; cycle++) begin
            @(negedge clk_div);
            check("after release");
            preset_seen |= preset === 1'b1;
            start_seen  |= start === 1'b1;
            locked_seen |= locked === 1'b1;

            // the line reaches the lock window once started
            if (start_seen)
                early = 1'b0;
        end

        // read every register
        for (int address = 0; address < 4; address++) begin
            reg_addr = address[1:0];
            @(negedge clk_div);
            check("reading a register");
        end

        $display("reset_test: %0d checks of %0d output bits", checks, $bits(outputs));
        known = ever_checked & ~ever_unknown;
        $display("reset_test: preset %0s, start %0s, lock %0s, band %0d", preset_seen ? "seen" : "missing",
                 start_seen ? "seen" : "missing", locked_seen ? "seen" : "missing", band);
        if (!(preset_seen && start_seen && locked_seen))
            $display("reset_test: FAIL, the loop did not run through preset, search and lock");
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $display("outputs_checked = %0d", $countones(known));
        if (ever_unknown != '0)
            $fatal(1, "unknown output bits %b", ever_unknown);
        if (!(preset_seen && start_seen && locked_seen))
            $fatal(1, "sequence incomplete");
        $finish;
    end

endmodule

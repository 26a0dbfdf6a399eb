// Logic reset test

`timescale 1ns / 1ps

module reset_test;

    localparam real PERIOD = 16.0;

    logic       clk_div = 1'b0;
    logic       rst_n = 1'b1;
    logic       v_low, v_high, early, late, hold, ref_miss, switched;
    logic [1:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_write;
    logic [1:0] band;
    logic       preset, start, freeze, sel_enable, locked, cal_fail;
    logic [7:0] reg_rdata;

    logic [15:0] outputs;
    assign outputs = {band, preset, start, freeze, sel_enable, locked, cal_fail, reg_rdata};

    logic [15:0] ever_unknown = '0;
    int checks = 0;

    llatik_logic dut (.*);

    always #(PERIOD / 2) clk_div = !clk_div;

    // mark unknown output bits
    task automatic check(input string when);
        int bits = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i])) begin
                ever_unknown[i] = 1'b1;
                bits++;
            end
        if (bits > 0) $display("reset_test: %0d unknown output bits %s: %b", bits, when, outputs);
        checks++;
    endtask

    initial begin
        // assert reset before the first clock edge, inputs idle
        {v_low, v_high, early, late, hold, ref_miss, switched} = '0;
        {reg_addr, reg_wdata, reg_write} = '0;
        #1 rst_n = 1'b0;
        #1 check("at reset, before any clock edge");
        repeat (3) @(negedge clk_div);
        check("in reset");

        // release and run idle
        @(negedge clk_div) rst_n = 1'b1;
        repeat (40) begin
            @(negedge clk_div);
            check("after release");
        end

        $display("reset_test: %0d checks of %0d output bits", checks, $bits(outputs));
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $display("outputs_checked = %0d", $bits(outputs));
        $finish;
    end

endmodule

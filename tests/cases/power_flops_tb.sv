// Testbench for the logic power tests

`timescale 1ns / 1ps

module power_flops_tb;

    logic        clk_div = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] q, q_gated;

    // inputs held at a pattern, the gate held shut after one load
    logic        enable = 1'b1;
    power_flops dut (.clk_div, .rst_n, .d(16'ha5c3), .q);
    power_flops_gated gated (.clk_div, .rst_n, .enable, .d(16'ha5c3), .q(q_gated));

    always #8 clk_div = !clk_div;

    initial begin
        #20 rst_n = 1'b1;
        repeat (2) @(posedge clk_div);
        #1 enable = 1'b0;
        if (q !== 16'ha5c3 || q_gated !== 16'ha5c3) begin
            $display("power_flops_tb: flops did not load (%h, %h)", q, q_gated);
            $fatal(1);
        end
        $dumpfile("lock.vcd");
        $dumpvars(0, dut);
        $dumpvars(0, gated);
        repeat (256) @(posedge clk_div);
        $display("power_flops_tb: done");
        $finish;
    end

endmodule

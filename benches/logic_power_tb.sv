// Logic held in lock for the power run

`timescale 1ns / 1ps

module logic_power_tb;

    localparam real PERIOD = 16.0;
    localparam int  SETTLE = 64;
    localparam int  WINDOW = 512;

    logic       clk_div = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] band;
    logic       preset, start, freeze, sel_enable, locked, cal_fail;
    logic [7:0] reg_rdata;

    // Strap band 2 and keep every flag quiet, as the loop bench starts the
    // logic and as the correction circuit and comparators hold it in lock.
    llatik_logic dut (
        .clk_div, .rst_n,
        .v_low(1'b0), .v_high(1'b0), .s_low(1'b0), .s_high(1'b0),
        .present_a(1'b1), .present_b(1'b1),
        .early(1'b0), .late(1'b0), .hold(1'b0), .ref_miss(1'b0), .switched(1'b0),
        .strap_band(2'd2), .strap_override(1'b1),
        .reg_addr(2'd0), .reg_wdata(8'd0), .reg_write(1'b0),
        .band, .preset, .start, .freeze, .sel_enable, .locked, .cal_fail, .reg_rdata
    );

    always #(PERIOD / 2) clk_div = !clk_div;

    // check lock before and after the recorded window
    task automatic expect_lock(input string when);
        if (locked !== 1'b1 || sel_enable !== 1'b1 || band !== 2'd2) begin
            $display("logic_power_tb: not in lock %s (locked %b, sel_enable %b, band %b)",
                     when, locked, sel_enable, band);
            $fatal(1);
        end
    endtask

    initial begin
        #(2.5 * PERIOD) rst_n = 1'b1;
        repeat (SETTLE) @(posedge clk_div);
        expect_lock("before the window");

        $dumpfile("lock.vcd");
        $dumpvars(0, dut);
        repeat (WINDOW) @(posedge clk_div);
        #(PERIOD / 4);
        expect_lock("at the end of the window");
        $display("logic_power_tb: locked through %0d clk_div cycles", WINDOW);
        $finish;
    end

endmodule

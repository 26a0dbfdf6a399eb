// Clock gate onto the kit's cell

module clock_gate (
    input  clk,
    input  enable,
    output clk_gated
);

    sky130_fd_sc_hd__dlclkp_1 cell (.CLK(clk), .GATE(enable), .GCLK(clk_gated));

endmodule

// Flops for the logic power tests

`timescale 1ns / 1ps

// sixteen flops on the free clock, their inputs held
module power_flops (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic [15:0] d,
    output logic [15:0] q
);

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n)
            q <= '0;
        else
            q <= d;

endmodule

// the same flops behind a clock gate
module power_flops_gated (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [15:0] d,
    output logic [15:0] q
);

    logic clk_gated;

    clock_gate gate (.clk(clk_div), .enable, .clk_gated);

    always_ff @(posedge clk_gated or negedge rst_n)
        if (!rst_n)
            q <= '0;
        else
            q <= d;

endmodule

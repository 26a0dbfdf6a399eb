// Clock gate

`timescale 1ns / 1ps

// Synthesis maps this onto the kit's integrated clock gate (synth/). The latch
// is open only while clk is low, so an enable that changes while clk is high
// never cuts clk_gated short.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic clk_gated
);

    logic enable_held;

    always_latch
        if (!clk)
            enable_held = enable;

    assign clk_gated = clk && enable_held;

endmodule

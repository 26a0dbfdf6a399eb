// Logic wrapper for d_cosim

`timescale 1ns / 1ps

// The ngspice generator reorders scalar ports, so every pin goes through one
// input vector and one output vector. Bits land MSB first on the instance's
// node lists:
//
//   position  input            output
//   1         clk_div          band[1]
//   2         rst_n            band[0]
//   3         v_low            preset
//   4         v_high           start
//   5         s_low            freeze
//   6         s_high           sel_enable
//   7         present_a        locked
//   8         present_b        cal_fail
//   9         early            reg_rdata[7]
//   10        late             reg_rdata[6]
//   11        hold             reg_rdata[5]
//   12        ref_miss         reg_rdata[4]
//   13        switched         reg_rdata[3]
//   14        strap_band[1]    reg_rdata[2]
//   15        strap_band[0]    reg_rdata[1]
//   16        strap_override   reg_rdata[0]
//   17        reg_addr[1]
//   18        reg_addr[0]
//   19        reg_write
//   20..27    reg_wdata[7..0]
module llatik_logic_cosim (
    input  logic [26:0] pins_in,
    output logic [15:0] pins_out
);

    llatik_logic logic_core (
        .clk_div       (pins_in[26]),
        .rst_n         (pins_in[25]),
        .v_low         (pins_in[24]),
        .v_high        (pins_in[23]),
        .s_low         (pins_in[22]),
        .s_high        (pins_in[21]),
        .present_a     (pins_in[20]),
        .present_b     (pins_in[19]),
        .early         (pins_in[18]),
        .late          (pins_in[17]),
        .hold          (pins_in[16]),
        .ref_miss      (pins_in[15]),
        .switched      (pins_in[14]),
        .strap_band    (pins_in[13:12]),
        .strap_override(pins_in[11]),
        .reg_addr      (pins_in[10:9]),
        .reg_write     (pins_in[8]),
        .reg_wdata     (pins_in[7:0]),
        .band          (pins_out[15:14]),
        .preset        (pins_out[13]),
        .start         (pins_out[12]),
        .freeze        (pins_out[11]),
        .sel_enable    (pins_out[10]),
        .locked        (pins_out[9]),
        .cal_fail      (pins_out[8]),
        .reg_rdata     (pins_out[7:0])
    );

endmodule

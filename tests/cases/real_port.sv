// Real values through a port and a parameter

`timescale 1ns / 1fs

package real_port_values;
    localparam real VALUE = 0.348597;
endpackage

module real_port_block #(parameter real PARAMETER = 0.0) (input real port);
    initial #1 $display("value port=%0.6f parameter=%0.6f", port, PARAMETER);
endmodule

module real_port_tb;
    import real_port_values::*;
    real variable = VALUE;

    real_port_block #(.PARAMETER(VALUE)) from_package (.port(VALUE));
    real_port_block from_variable (.port(variable));
endmodule

// Strapped start with the line longer than a period

`timescale 1ns / 1fs

module long_line_start_tb;
    import model_parameters::*;
    import line_table::*;

    logic       reference = 1'b0;
    logic       rst_n = 1'b1;
    logic       power_on = 1'b1;
    logic       strap_override = 1'b1;
    logic [1:0] strap_band = 2'd3;
    real        period = 2.0;
    real        start_vctrl = 0.6;
    int         band = 3;

    loop_model loop (.reference, .rst_n, .strap_band, .strap_override, .power_on, .period);

    always #(period / 2.0) reference = !reference;

    initial begin
        void'($value$plusargs("band=%d", band));
        void'($value$plusargs("vctrl=%f", start_vctrl));
        strap_band = band;

        // reset with the line set slow, then let the logic start
        #(1.0);
        rst_n = 1'b0;
        #(50.0);
        power_on = 1'b0;
        loop.pump.set(start_vctrl);
        #(40.0);
        $display("start band=%0d line_ns=%0.4f period_ns=%0.4f", band,
                 line_delay(band, loop.vctrl, 1'b1), period);
        rst_n = 1'b1;
        #(3000.0);
        $display("end band=%0d line_ns=%0.4f locked=%0d cal_fail=%0d", loop.band,
                 line_delay(loop.band, loop.vctrl, 1'b1), loop.locked, loop.cal_fail);
        $finish;
    end
endmodule

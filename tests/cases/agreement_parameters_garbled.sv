// Agreement test parameters

package model_parameters;

    localparam string CORNER = "tt";
    localparam real VDD = 1.8;
    localparam int POINTS = 9;
    real vctrl_point [0:POINTS-1] = '{0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3};
    real delay_rise [0:3][0:POINTS-1] = '{'{1.35, 1.25, 1.15, 1.05, 0.95, 0.85, 0.75, 0.65, 0.55}, '{2.5, 2.3, 2.1, 1.9, 1.7, 1.5, 1.3, 1.1, 0.9}, '{3.4, 3, 2.6, 2.2, 1.8, 1.4, 1, 0.6, 0.2}, '{4, 3.6, 3.2, 2.8, 2.4, 2, 1.6, 1.2, 0.8}};
    real delay_fall [0:3][0:POINTS-1] = '{'{1.35, 1.25, 1.15, 1.05, 0.95, 0.85, 0.75, 0.65, 0.55}, '{2.5, 2.3, 2.1, 1.9, 1.7, 1.5, 1.3, 1.1, 0.9}, '{3.4, 3, 2.6, 2.2, 1.8, 1.4, 1, 0.6, 0.2}, '{4, 3.6, 3.2, 2.8, 2.4, 2, 1.6, 1.2, 0.8}};
    real pump_up [0:POINTS-1] = '{0.0001x, 0.0001, 0.0001, 0.0001, 0.0001, 0.0001, 0.0001, 0.0001, 0.0001};
    real pump_down [0:POINTS-1] = '{0.0001, 0.0001, 0.0001, 0.0001, 0.0001, 0.0001, 0.0001, 0.0001, 0.0001};
    real preset_current [0:POINTS-1] = '{0.0001, 0.0001, 0.0001, 0.0001, 0.0001, 0.0001, 0.0001, 0.0001, 0.0001};
    localparam real CAPACITANCE = 5e-12;
    localparam real V_LOW = 0.66;
    localparam real S_LOW = 0.78;
    localparam real S_HIGH = 1.02;
    localparam real V_HIGH = 1.14;
    localparam real MIN_PULSE = 0.35;
    localparam real LEAKAGE_HOT = 5e-11;
    localparam real FAIL_LOW_MHZ = 228;
    localparam real FAIL_HIGH_MHZ = 1272;

endpackage

// Logic bench parameters
// Written by benches/model_bench.py (write_parameters) from its block simulations of the
// schematic at tt (signoff sim signoff/llatik.toml model --corner tt) and kept as the
// logic bench's fixed nominal parameters. A delay of 0 means no pulse passes. A steering
// capacitance or step threshold of 0 would mean the circuit has no such block. To refresh,
// copy a new model_parameters.sv from a model bench run at tt and keep these lines.

package model_parameters;

    localparam string CORNER = "tt";
    localparam real VDD = 1.8;
    localparam int POINTS = 8;
    real vctrl_point [0:POINTS-1] = '{0.55, 0.62, 0.7, 0.8, 0.9, 1, 1.15, 1.7};
    real delay_rise [0:3][0:POINTS-1] = '{'{1.65886, 1.63841, 1.54319, 1.32353, 1.11865, 1.00645, 0.938384, 0.887925}, '{2.17619, 2.14521, 2.0218, 1.70648, 1.42979, 1.28003, 1.20349, 1.12634}, '{2.92267, 2.87716, 2.70897, 2.2657, 1.86614, 1.66288, 1.5629, 1.46301}, '{3.66832, 3.6181, 3.40561, 2.83758, 2.31644, 2.06969, 1.94407, 1.8152}};
    real delay_fall [0:3][0:POINTS-1] = '{'{1.64835, 1.62787, 1.54143, 1.30958, 1.09087, 0.979816, 0.91997, 0.855511}, '{2.17062, 2.13683, 2.01332, 1.68853, 1.38588, 1.23521, 1.15331, 1.07899}, '{2.93783, 2.89061, 2.72389, 2.25996, 1.83915, 1.62763, 1.52582, 1.42329}, '{3.70976, 3.65849, 3.44532, 2.85943, 2.31423, 2.04085, 1.90548, 1.77562}};
    real pump_up [0:POINTS-1] = '{0.000112474, 0.000112347, 0.000112191, 0.000111968, 0.000111676, 0.000111201, 0.000109773, 4.04302e-05};
    real pump_down [0:POINTS-1] = '{0.000108564, 0.000109514, 0.000110356, 0.000111103, 0.000111523, 0.000111711, 0.000111871, 0.000112264};
    real preset_current [0:POINTS-1] = '{0.000253792, 0.000252553, 0.000250991, 0.000248744, 0.000246005, 0.000242377, 0.000232403, 5.89363e-05};
    localparam real CAPACITANCE = 5.67639e-12;
    localparam real V_LOW = 0.662148;
    localparam real S_LOW = 0.781473;
    localparam real S_HIGH = 1.02171;
    localparam real V_HIGH = 1.1425;
    localparam real MIN_PULSE = 0.348597;
    localparam real LEAKAGE_HOT = 2.06478e-08;
    localparam real FAIL_LOW_MHZ = 228.17;
    localparam real FAIL_HIGH_MHZ = 1274.17;
    localparam real STEER_CAPACITANCE = 1.05967e-13;
    localparam real STEP_UP = 0.125;
    localparam real STEP_DOWN = 0.075;
    localparam real STEP_LAG = 37.4123;
    localparam bit  STEP_SIGN = 1'b0;

endpackage

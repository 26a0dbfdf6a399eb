// Logic bench parameters
// Written by benches/model_bench.py (write_parameters) from its block simulations of the
// schematic at tt (signoff sim signoff/llatik.toml model --corner tt) and kept as the
// logic bench's fixed nominal parameters. A delay of 0 means no pulse passes. The last five
// values were added by hand as the bench writes them for a pump without steering inputs and
// a netlist without step_detect. To refresh, copy a new model_parameters.sv from a model
// bench run at tt and keep these lines.

package model_parameters;

    localparam string CORNER = "tt";
    localparam real VDD = 1.8;
    localparam int POINTS = 8;
    real vctrl_point [0:POINTS-1] = '{0.55, 0.62, 0.7, 0.8, 0.9, 1, 1.15, 1.7};
    real delay_rise [0:3][0:POINTS-1] = '{'{1.66209, 1.64006, 1.54397, 1.32858, 1.11504, 1.00823, 0.939885, 0.88313}, '{2.18051, 2.15088, 2.02167, 1.71252, 1.41371, 1.27985, 1.20362, 1.12837}, '{2.92425, 2.87763, 2.71013, 2.26172, 1.86574, 1.66865, 1.56392, 1.46237}, '{3.67107, 3.62039, 3.40599, 2.83946, 2.31703, 2.06393, 1.94102, 1.8159}};
    real delay_fall [0:3][0:POINTS-1] = '{'{1.64495, 1.62495, 1.5412, 1.30565, 1.09527, 0.979772, 0.919931, 0.855487}, '{2.17264, 2.13725, 2.014, 1.68602, 1.38669, 1.23634, 1.15595, 1.07584}, '{2.93886, 2.8945, 2.72428, 2.26151, 1.83982, 1.63011, 1.52304, 1.42284}, '{3.71141, 3.66147, 3.44718, 2.86028, 2.31294, 2.04013, 1.90714, 1.77625}};
    real pump_up [0:POINTS-1] = '{0.000112474, 0.000112347, 0.000112191, 0.000111968, 0.000111676, 0.000111201, 0.000109773, 4.04302e-05};
    real pump_down [0:POINTS-1] = '{0.000108564, 0.000109514, 0.000110356, 0.000111104, 0.000111523, 0.000111711, 0.000111871, 0.000112264};
    real preset_current [0:POINTS-1] = '{0.000253792, 0.000252553, 0.000250991, 0.000248744, 0.000246005, 0.000242376, 0.000232403, 5.89363e-05};
    localparam real CAPACITANCE = 5.66753e-12;
    localparam real V_LOW = 0.662148;
    localparam real S_LOW = 0.781473;
    localparam real S_HIGH = 1.02171;
    localparam real V_HIGH = 1.1425;
    localparam real MIN_PULSE = 0.348597;
    localparam real LEAKAGE_HOT = 5.89373e-11;
    localparam real FAIL_LOW_MHZ = 228.087;
    localparam real FAIL_HIGH_MHZ = 1272.13;
    localparam real STEER_CAPACITANCE = 0.0;
    localparam real STEP_UP = 0.0;
    localparam real STEP_DOWN = 0.0;
    localparam real STEP_LAG = 20.0;
    localparam bit  STEP_SIGN = 1'b0;

endpackage

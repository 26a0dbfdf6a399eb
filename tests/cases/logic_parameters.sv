// Logic bench parameters
// Written by benches/model_bench.py (write_parameters) from its block simulations of the
// schematic at tt (signoff sim signoff/llatik.toml model --corner tt) and kept as the
// logic bench's fixed nominal parameters. A delay of 0 means no pulse passes. A steering
// capacitance or step threshold of 0 would mean the circuit has no such block. To refresh,
// copy a new model_parameters.sv from a model bench run at tt and keep these lines.
// The lock window values (WINDOW_EARLY to LATE_DELAY) come from the later run
// signoff sim signoff/llatik.toml model --corner tt --out build/sim/model_tt.

package model_parameters;

    localparam string CORNER = "tt";
    localparam real VDD = 1.8;
    localparam int POINTS = 7;
    real vctrl_point [0:POINTS-1] = '{0.55, 0.6642, 0.7814, 0.9019, 1.0225, 1.143, 1.7};
    real delay_rise [0:3][0:POINTS-1] = '{'{1.66621, 1.61042, 1.36843, 1.11393, 0.993326, 0.952267, 0.88099}, '{2.17522, 2.10378, 1.7608, 1.4102, 1.26035, 1.20593, 1.12435}, '{2.95385, 2.82344, 2.36997, 1.8622, 1.64527, 1.57167, 1.45999}, '{3.6626, 3.53123, 2.94966, 2.31926, 2.033, 1.94248, 1.81199}};
    real delay_fall [0:3][0:POINTS-1] = '{'{1.65199, 1.59574, 1.35434, 1.08066, 0.961958, 0.906836, 0.849742}, '{2.16108, 2.07685, 1.74379, 1.3878, 1.21046, 1.15506, 1.07359}, '{2.92593, 2.81666, 2.34752, 1.81831, 1.59422, 1.51407, 1.40824}, '{3.7273, 3.56953, 2.98074, 2.29805, 2.00234, 1.90377, 1.76568}};
    real pump_up [0:POINTS-1] = '{0.000112474, 0.000112263, 0.000112012, 0.000111669, 0.000111051, 0.000109865, 4.04302e-05};
    real pump_down [0:POINTS-1] = '{0.000108561, 0.000110006, 0.000110989, 0.000111528, 0.00011174, 0.000111864, 0.000112264};
    real preset_current [0:POINTS-1] = '{0.000253791, 0.000251711, 0.000249192, 0.000245945, 0.000241344, 0.000233077, 5.89363e-05};
    localparam real CAPACITANCE = 5.62257e-12;
    localparam real V_LOW = 0.664247;
    localparam real S_LOW = 0.78138;
    localparam real S_HIGH = 1.0225;
    localparam real V_HIGH = 1.14296;
    localparam real MIN_PULSE = 0.348597;
    localparam real LEAKAGE_HOT = 2.06478e-08;
    localparam real FAIL_LOW_MHZ = 226.565;
    localparam real FAIL_HIGH_MHZ = 1260.13;
    localparam real STEER_CAPACITANCE = 1.05967e-13;
    localparam real STEP_UP = 0.1205;
    localparam real STEP_DOWN = 0.0705;
    localparam real STEP_LAG = 35.437;
    localparam bit  STEP_SIGN = 1'b0;
    localparam real WINDOW_EARLY = 0.0974352;
    localparam real WINDOW_LATE = 0.111017;
    localparam real EARLY_DELAY = 0.225202;
    localparam real LATE_DELAY = 0.206968;

endpackage

// ----------------------------------------------------------------------------
// not_finite.svh   Parameters with a GAIN that is NaN
// ----------------------------------------------------------------------------
localparam real SUPPLY_V  = 3.3;
localparam real GAIN      = 0.0 / 0.0;
localparam real I_DC_A    = 0.0;
localparam real F_LOOP_HZ = 1.0e10;
localparam real Q_LOOP    = 0.5;
localparam real T_ZERO_S  = 0.0;
localparam real R_OUT_OHM = 1.0e11;
localparam real C_OUT_F   = 0.0;
localparam real I_BOUND_SOURCE_A = 40.0e-6;
localparam real I_BOUND_SINK_A   = 40.0e-6;
localparam real COMPLIANCE_V     = 0.5;
localparam real FALL_HIGH_V      = 1.0;
localparam real FALL_LOW_V       = 1.0;

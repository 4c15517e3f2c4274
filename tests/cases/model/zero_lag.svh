// ----------------------------------------------------------------------------
// zero_lag.svh   Two poles and a right-half-plane zero at 1 MHz
// ----------------------------------------------------------------------------
// Hand values: at 1 MHz H = (1 - j) / (1 + j)^2, so |H| = 0.7071 and the
// phase is -135 deg, 14.142 uA into a short.
localparam real SUPPLY_V  = 3.3;
localparam real GAIN      = 1.0;
localparam real I_DC_A    = 0.0;
localparam real F_LOOP_HZ = 1.0e6;
localparam real Q_LOOP    = 0.5;
localparam real T_ZERO_S  = -1.59154943e-07;
localparam real R_OUT_OHM = 1.0e11;
localparam real C_OUT_F   = 0.0;
localparam real I_BOUND_SOURCE_A = 40.0e-6;
localparam real I_BOUND_SINK_A   = 40.0e-6;
localparam real COMPLIANCE_V     = 0.5;
localparam real FALL_HIGH_V      = 1.0;
localparam real FALL_LOW_V       = 1.0;

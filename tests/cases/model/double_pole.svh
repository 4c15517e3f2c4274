// ----------------------------------------------------------------------------
// double_pole.svh   Two poles at 1 MHz, output impedance and offset
// ----------------------------------------------------------------------------
// Hand values: at 1 MHz |H| = 0.5 and the phase is -90 deg, so 10 uA into
// a short. 300 kOhm with 100 fF is 294.81 kOhm at 1 MHz. The model takes the
// capacitor's current as a backward difference over its 1 ns step, and so
// reads 294.64 kOhm at -10.67 deg. The offset is +0.5 uA. At 100 kHz into
// 1 kOhm, |H| = 1/1.01 and the load keeps 300/301 of the current, 19.736 uA.
localparam real SUPPLY_V  = 3.0;
localparam real GAIN      = 1.0;
localparam real I_DC_A    = 0.5e-6;
localparam real F_LOOP_HZ = 1.0e6;
localparam real Q_LOOP    = 0.5;
localparam real T_ZERO_S  = 0.0;
localparam real R_OUT_OHM = 300.0e3;
localparam real C_OUT_F   = 100.0e-15;
localparam real I_BOUND_SOURCE_A = 40.0e-6;
localparam real I_BOUND_SINK_A   = 40.0e-6;
localparam real COMPLIANCE_V     = 0.5;
localparam real FALL_HIGH_V      = 1.0;
localparam real FALL_LOW_V       = 1.0;

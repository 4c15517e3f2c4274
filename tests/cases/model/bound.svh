// ----------------------------------------------------------------------------
// bound.svh   Flat loop with a bound and an uneven compliance fall
// ----------------------------------------------------------------------------
// Hand values at code 16 (R_SEL 10 kOhm), R_OUT 300 kOhm: VIN at AVDD gives
// 40 / (1 + 1/300) = 39.8671 uA into 1 kOhm, VIN at AVSS -42 / (1 + 1/300) =
// -41.8605 uA. IOUT open settles where 20 uA x (1 - (x - 0.5) / fall) =
// x / 300 kOhm: 1.28571 V above VREF (fall 1.0 V) and 1.41667 V below
// (fall 1.2 V).
localparam real SUPPLY_V  = 3.3;
localparam real GAIN      = 1.0;
localparam real I_DC_A    = 0.0;
localparam real F_LOOP_HZ = 1.0e10;
localparam real Q_LOOP    = 0.5;
localparam real T_ZERO_S  = 0.0;
localparam real R_OUT_OHM = 300.0e3;
localparam real C_OUT_F   = 0.0;
localparam real I_BOUND_SOURCE_A = 40.0e-6;
localparam real I_BOUND_SINK_A   = 42.0e-6;
localparam real COMPLIANCE_V     = 0.5;
localparam real FALL_HIGH_V      = 1.0;
localparam real FALL_LOW_V       = 1.2;

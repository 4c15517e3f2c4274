// ----------------------------------------------------------------------------
// cirque_excite.sv   Real-number model of the excitation driver
// ----------------------------------------------------------------------------
//
// The driver is a transconductor followed by a Norton output:
//
//   R_SEL  = R_NOMINAL_OHM * (1 + (code - CODE_MIDDLE) / STEPS_PER_UNIT)
//   i_core = GAIN / R_SEL * H(s) * (VIN - VREF) + I_DC_A,
//            clipped to -I_BOUND_SINK_A .. I_BOUND_SOURCE_A
//   I(IOUT) = i_core * f(V(IOUT) - VREF) - (V(IOUT) - VREF) / R_OUT_OHM
//             - C_OUT_F * dV(IOUT)/dt
//
// f is 1 inside the compliance window, VREF +- COMPLIANCE_V, and falls in a
// straight line to 0 over FALL_HIGH_V above it and FALL_LOW_V below it, so
// an open load settles near the transistors' own open-load voltage instead of
// at i_core * R_OUT_OHM.
//
// H(s) = (1 + s T_ZERO_S) / (1 + s / (w0 Q_LOOP) + s^2 / w0^2), with
// w0 = 2 pi F_LOOP_HZ, is the closed loop's response fitted to the
// transistors. GAIN, I_DC_A, R_OUT_OHM, C_OUT_F, the loop terms, the bounds
// and the falls are taken per corner from transistor runs. I(IOUT) is the current that leaves IOUT.
//
// The model is evaluated every STEP_S. H(s) is discretised by the bilinear
// transform, and the load's voltage at IOUT is read once a step, so a load is
// seen one step late. A resistive load R_L closes a loop through C_OUT_F that
// settles only while R_L * C_OUT_F stays below STEP_S / 2, so a load above
// about 5 kOhm needs a longer step.
//
// The figures hold inside the operating conditions only. Outside them, and
// while a trim bit is unknown, I(IOUT) is NaN, the real-number form of X.

`timescale 1ns / 1ps

module cirque_excite #(
    // transconductance
    parameter real    GAIN           = 1.0,       // measured gain at CODE_MIDDLE over 1/R_NOMINAL_OHM
    parameter real    R_NOMINAL_OHM  = 10.0e3,    // R_SEL at the middle code
    parameter integer CODE_MIDDLE    = 16,
    parameter real    STEPS_PER_UNIT = 80.0,      // codes for a 100% change of R_SEL
    parameter real    I_DC_A         = 0.0,       // DC output current, A

    // closed-loop response
    parameter real    F_LOOP_HZ      = 30.0e6,    // natural frequency, Hz
    parameter real    Q_LOOP         = 0.5,
    parameter real    T_ZERO_S       = 0.0,       // zero's time constant, s

    // output impedance
    parameter real    R_OUT_OHM      = 300.0e3,   // Ohm
    parameter real    C_OUT_F        = 90.0e-15,  // F

    // current bound and compliance
    parameter real    I_BOUND_SOURCE_A = 40.0e-6, // largest current out of IOUT, A
    parameter real    I_BOUND_SINK_A   = 40.0e-6, // largest current into IOUT, A
    parameter real    COMPLIANCE_V     = 0.5,     // V either side of VREF
    parameter real    FALL_HIGH_V      = 1.0,     // V past the window's top to zero current
    parameter real    FALL_LOW_V       = 1.0,     // V past the window's bottom to zero current

    // operating conditions
    parameter real    SUPPLY_MIN_V   = 3.0,
    parameter real    SUPPLY_MAX_V   = 3.6,
    parameter real    IBIAS_MIN_A    = 8.0e-6,
    parameter real    IBIAS_MAX_A    = 12.0e-6,

    // evaluation
    parameter real    STEP_S         = 1.0e-9
) (
    input  real        avdd,      // V
    input  real        avss,      // V
    input  real        vin,       // V
    input  real        vref,      // V
    input  real        ibias,     // A, into IBIAS
    input  logic [4:0] trim,
    input  real        v_iout,    // V, held at IOUT by the load
    output real        i_iout     // A, leaving IOUT
);

    localparam real PI     = 3.14159265358979323846;
    localparam real STEP_NS = STEP_S * 1.0e9;

    // ------------------------------------------------------------------------
    // Closed loop, bilinear transform
    // ------------------------------------------------------------------------

    // H(s) = (1 + b1 s) / (1 + a1 s + a2 s^2), s = k (1 - z^-1) / (1 + z^-1)
    localparam real W0 = 2.0 * PI * F_LOOP_HZ;
    localparam real A1 = 1.0 / (W0 * Q_LOOP);
    localparam real A2 = 1.0 / (W0 * W0);
    localparam real B1 = T_ZERO_S;
    localparam real K  = 2.0 / STEP_S;

    localparam real N0 = 1.0 + B1 * K;
    localparam real N1 = 2.0;
    localparam real N2 = 1.0 - B1 * K;
    localparam real D0 = 1.0 + A1 * K + A2 * K * K;
    localparam real D1 = 2.0 - 2.0 * A2 * K * K;
    localparam real D2 = 1.0 - A1 * K + A2 * K * K;

    real drive_1 = 0.0, drive_2 = 0.0;
    real shaped_1 = 0.0, shaped_2 = 0.0;
    real v_iout_last = 0.0;
    bit  started = 0;

    function automatic real not_a_number();
        return 0.0 / 0.0;
    endfunction

    initial begin
        if (!(GAIN > 0.0) || !(R_NOMINAL_OHM > 0.0) || !(R_OUT_OHM > 0.0) || C_OUT_F < 0.0 ||
            !(F_LOOP_HZ > 0.0) || !(Q_LOOP > 0.0) || !(STEP_S > 0.0) ||
            !(I_BOUND_SOURCE_A > 0.0) || !(I_BOUND_SINK_A > 0.0) || !(COMPLIANCE_V > 0.0) ||
            !(FALL_HIGH_V > 0.0) || !(FALL_LOW_V > 0.0))
            $fatal(1, "cirque_excite: parameters out of range (GAIN %g, R_OUT_OHM %g, F_LOOP_HZ %g, STEP_S %g, I_BOUND_SOURCE_A %g, I_BOUND_SINK_A %g, COMPLIANCE_V %g, FALL_HIGH_V %g, FALL_LOW_V %g)",
                   GAIN, R_OUT_OHM, F_LOOP_HZ, STEP_S, I_BOUND_SOURCE_A, I_BOUND_SINK_A, COMPLIANCE_V,
                   FALL_HIGH_V, FALL_LOW_V);
        i_iout = not_a_number();
    end

    // ------------------------------------------------------------------------
    // One step
    // ------------------------------------------------------------------------

    real r_sel, drive, shaped, i_core, i_resistive, i_capacitive;
    real swing, share;
    bit  in_range;

    always #(STEP_NS) begin
        in_range = (avdd - avss >= SUPPLY_MIN_V) && (avdd - avss <= SUPPLY_MAX_V) &&
                   (ibias >= IBIAS_MIN_A) && (ibias <= IBIAS_MAX_A) && !$isunknown(trim);

        // selected tap
        r_sel = R_NOMINAL_OHM * (1.0 + ($itor(trim) - CODE_MIDDLE) / STEPS_PER_UNIT);

        // conveyed current, shaped by the loop
        drive  = vin - vref;
        shaped = (N0 * drive + N1 * drive_1 + N2 * drive_2 - D1 * shaped_1 - D2 * shaped_2) / D0;
        drive_2  = drive_1;
        drive_1  = drive;
        shaped_2 = shaped_1;
        shaped_1 = shaped;
        i_core = GAIN / r_sel * shaped + I_DC_A;

        // current bound
        if (i_core > I_BOUND_SOURCE_A)
            i_core = I_BOUND_SOURCE_A;
        else if (i_core < -I_BOUND_SINK_A)
            i_core = -I_BOUND_SINK_A;

        // compliance
        swing = v_iout - vref;
        if (swing > COMPLIANCE_V)
            share = 1.0 - (swing - COMPLIANCE_V) / FALL_HIGH_V;
        else if (swing < -COMPLIANCE_V)
            share = 1.0 - (-swing - COMPLIANCE_V) / FALL_LOW_V;
        else
            share = 1.0;
        share = share > 0.0 ? share : 0.0;

        // output impedance
        if (!started) begin
            v_iout_last = v_iout;
            started = 1;
        end
        i_resistive  = (v_iout - vref) / R_OUT_OHM;
        i_capacitive = C_OUT_F * (v_iout - v_iout_last) / STEP_S;
        v_iout_last  = v_iout;

        i_iout = in_range ? i_core * share - i_resistive - i_capacitive : not_a_number();
    end

endmodule

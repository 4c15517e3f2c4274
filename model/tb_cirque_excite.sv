// ----------------------------------------------------------------------------
// tb_cirque_excite.sv   Self-checking testbench of the real-number model
// ----------------------------------------------------------------------------
//
// The folder given to iverilog with -I holds cirque_excite_params.svh, which
// benches/model.tcl writes from the transistor runs of one corner. Without
// it the testbench does not build.

`timescale 1ns / 1ps

module tb_cirque_excite;

    `include "cirque_excite_params.svh"

    localparam real PI           = 3.14159265358979323846;
    localparam real STEP_S       = 1.0e-9;
    localparam real VIN_PEAK_V   = 0.2;
    localparam real ZOUT_PEAK_V  = 0.1;
    localparam real ZOUT_FREQ_HZ = 1.0e6;
    localparam real SETTLE_S     = 5.0e-6;
    localparam real R_NOMINAL    = 10.0e3;
    localparam real IBIAS_A      = 10.0e-6;
    localparam real CLIP_LOAD    = 1.0e3;
    localparam real OPEN_C_F     = 20.0e-12;

    // ------------------------------------------------------------------------
    // Run settings
    // ------------------------------------------------------------------------

    integer code      = 16;
    real    freq_hz   = 1.0e5;
    real    rload_ohm = 1.0e3;

    real avdd, avss, vref, ibias;
    real vin_sine, v_load, v_forced;
    real i_load, i_forced, i_rest;
    real v_clip_high, v_clip_low, v_open_high, v_open_low;
    real i_clip_high, i_clip_low, i_open_high, i_open_low;
    logic [4:0] trim;

    // sine at VIN into the load
    cirque_excite #(
        .GAIN(GAIN), .I_DC_A(I_DC_A), .F_LOOP_HZ(F_LOOP_HZ), .Q_LOOP(Q_LOOP),
        .T_ZERO_S(T_ZERO_S), .R_OUT_OHM(R_OUT_OHM), .C_OUT_F(C_OUT_F), .STEP_S(STEP_S),
        .I_BOUND_SOURCE_A(I_BOUND_SOURCE_A), .I_BOUND_SINK_A(I_BOUND_SINK_A),
        .COMPLIANCE_V(COMPLIANCE_V), .FALL_HIGH_V(FALL_HIGH_V), .FALL_LOW_V(FALL_LOW_V)
    ) u_load (
        .avdd(avdd), .avss(avss), .vin(vin_sine), .vref(vref), .ibias(ibias),
        .trim(trim), .v_iout(v_load), .i_iout(i_load));

    // 100 mV at 1 MHz forced on IOUT
    cirque_excite #(
        .GAIN(GAIN), .I_DC_A(I_DC_A), .F_LOOP_HZ(F_LOOP_HZ), .Q_LOOP(Q_LOOP),
        .T_ZERO_S(T_ZERO_S), .R_OUT_OHM(R_OUT_OHM), .C_OUT_F(C_OUT_F), .STEP_S(STEP_S),
        .I_BOUND_SOURCE_A(I_BOUND_SOURCE_A), .I_BOUND_SINK_A(I_BOUND_SINK_A),
        .COMPLIANCE_V(COMPLIANCE_V), .FALL_HIGH_V(FALL_HIGH_V), .FALL_LOW_V(FALL_LOW_V)
    ) u_forced (
        .avdd(avdd), .avss(avss), .vin(vref), .vref(vref), .ibias(ibias),
        .trim(trim), .v_iout(v_forced), .i_iout(i_forced));

    // at rest
    cirque_excite #(
        .GAIN(GAIN), .I_DC_A(I_DC_A), .F_LOOP_HZ(F_LOOP_HZ), .Q_LOOP(Q_LOOP),
        .T_ZERO_S(T_ZERO_S), .R_OUT_OHM(R_OUT_OHM), .C_OUT_F(C_OUT_F), .STEP_S(STEP_S),
        .I_BOUND_SOURCE_A(I_BOUND_SOURCE_A), .I_BOUND_SINK_A(I_BOUND_SINK_A),
        .COMPLIANCE_V(COMPLIANCE_V), .FALL_HIGH_V(FALL_HIGH_V), .FALL_LOW_V(FALL_LOW_V)
    ) u_rest (
        .avdd(avdd), .avss(avss), .vin(vref), .vref(vref), .ibias(ibias),
        .trim(trim), .v_iout(vref), .i_iout(i_rest));

    // VIN at either rail into 1 kOhm
    cirque_excite #(
        .GAIN(GAIN), .I_DC_A(I_DC_A), .F_LOOP_HZ(F_LOOP_HZ), .Q_LOOP(Q_LOOP),
        .T_ZERO_S(T_ZERO_S), .R_OUT_OHM(R_OUT_OHM), .C_OUT_F(C_OUT_F), .STEP_S(STEP_S),
        .I_BOUND_SOURCE_A(I_BOUND_SOURCE_A), .I_BOUND_SINK_A(I_BOUND_SINK_A),
        .COMPLIANCE_V(COMPLIANCE_V), .FALL_HIGH_V(FALL_HIGH_V), .FALL_LOW_V(FALL_LOW_V)
    ) u_clip_high (
        .avdd(avdd), .avss(avss), .vin(avdd), .vref(vref), .ibias(ibias),
        .trim(trim), .v_iout(v_clip_high), .i_iout(i_clip_high));

    cirque_excite #(
        .GAIN(GAIN), .I_DC_A(I_DC_A), .F_LOOP_HZ(F_LOOP_HZ), .Q_LOOP(Q_LOOP),
        .T_ZERO_S(T_ZERO_S), .R_OUT_OHM(R_OUT_OHM), .C_OUT_F(C_OUT_F), .STEP_S(STEP_S),
        .I_BOUND_SOURCE_A(I_BOUND_SOURCE_A), .I_BOUND_SINK_A(I_BOUND_SINK_A),
        .COMPLIANCE_V(COMPLIANCE_V), .FALL_HIGH_V(FALL_HIGH_V), .FALL_LOW_V(FALL_LOW_V)
    ) u_clip_low (
        .avdd(avdd), .avss(avss), .vin(avss), .vref(vref), .ibias(ibias),
        .trim(trim), .v_iout(v_clip_low), .i_iout(i_clip_low));

    // VIN at either peak into an open IOUT, OPEN_C_F of wiring only
    cirque_excite #(
        .GAIN(GAIN), .I_DC_A(I_DC_A), .F_LOOP_HZ(F_LOOP_HZ), .Q_LOOP(Q_LOOP),
        .T_ZERO_S(T_ZERO_S), .R_OUT_OHM(R_OUT_OHM), .C_OUT_F(C_OUT_F), .STEP_S(STEP_S),
        .I_BOUND_SOURCE_A(I_BOUND_SOURCE_A), .I_BOUND_SINK_A(I_BOUND_SINK_A),
        .COMPLIANCE_V(COMPLIANCE_V), .FALL_HIGH_V(FALL_HIGH_V), .FALL_LOW_V(FALL_LOW_V)
    ) u_open_high (
        .avdd(avdd), .avss(avss), .vin(vref + VIN_PEAK_V), .vref(vref), .ibias(ibias),
        .trim(trim), .v_iout(v_open_high), .i_iout(i_open_high));

    cirque_excite #(
        .GAIN(GAIN), .I_DC_A(I_DC_A), .F_LOOP_HZ(F_LOOP_HZ), .Q_LOOP(Q_LOOP),
        .T_ZERO_S(T_ZERO_S), .R_OUT_OHM(R_OUT_OHM), .C_OUT_F(C_OUT_F), .STEP_S(STEP_S),
        .I_BOUND_SOURCE_A(I_BOUND_SOURCE_A), .I_BOUND_SINK_A(I_BOUND_SINK_A),
        .COMPLIANCE_V(COMPLIANCE_V), .FALL_HIGH_V(FALL_HIGH_V), .FALL_LOW_V(FALL_LOW_V)
    ) u_open_low (
        .avdd(avdd), .avss(avss), .vin(vref - VIN_PEAK_V), .vref(vref), .ibias(ibias),
        .trim(trim), .v_iout(v_open_low), .i_iout(i_open_low));

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    function automatic bit finite(real value);
        return value == value && value < 1.0e30 && value > -1.0e30;
    endfunction

    function automatic void require(bit condition, string what);
        if (!condition)
            $fatal(1, "tb_cirque_excite: %s", what);
    endfunction

    // complex quotient (a_re + j a_im) / (b_re + j b_im)
    task automatic divide(input real a_re, a_im, b_re, b_im, output real c_re, c_im);
        real den;
        den = b_re ** 2 + b_im ** 2;
        c_re = (a_re * b_re + a_im * b_im) / den;
        c_im = (a_im * b_re - a_re * b_im) / den;
    endtask

    // The closed forms are those of the model as run: H(s) at the bilinear
    // transform's warped frequency, the capacitor's current as a backward
    // difference, and the load seen one step late.

    // load current over the VIN phasor, in A/V
    task automatic load_transfer(input real freq, input real rload, input real r_sel, output real t_re, t_im);
        real w, wa, z1_re, z1_im, z2_re, z2_im, h_re, h_im, beta, den_re, den_im;
        w  = 2.0 * PI * freq;
        wa = 2.0 / STEP_S * $tan(w * STEP_S / 2.0);
        divide(1.0, wa * T_ZERO_S,
               1.0 - wa ** 2 / (2.0 * PI * F_LOOP_HZ) ** 2, wa / (2.0 * PI * F_LOOP_HZ * Q_LOOP),
               h_re, h_im);

        // I (1 + R_L/R z^-1 + C R_L/T (z^-1 - z^-2)) = GAIN / R_SEL H VIN
        z1_re = $cos(w * STEP_S);
        z1_im = -$sin(w * STEP_S);
        z2_re = $cos(2.0 * w * STEP_S);
        z2_im = -$sin(2.0 * w * STEP_S);
        beta = C_OUT_F * rload / STEP_S;
        den_re = 1.0 + rload / R_OUT_OHM * z1_re + beta * (z1_re - z2_re);
        den_im = rload / R_OUT_OHM * z1_im + beta * (z1_im - z2_im);
        divide(GAIN / r_sel * h_re, GAIN / r_sel * h_im, den_re, den_im, t_re, t_im);
    endtask

    // core current at DC, clipped to the bound
    function automatic real core_current(input real drive, input real r_sel);
        real current;
        current = GAIN / r_sel * drive + I_DC_A;
        if (current > I_BOUND_SOURCE_A)
            current = I_BOUND_SOURCE_A;
        if (current < -I_BOUND_SINK_A)
            current = -I_BOUND_SINK_A;
        return current;
    endfunction

    // IOUT - VREF with IOUT open, where the core current times the compliance
    // share meets the output resistance's current
    function automatic real open_voltage(input real current, input real fall);
        real magnitude, swing;
        magnitude = current > 0.0 ? current : -current;
        if (magnitude * R_OUT_OHM <= COMPLIANCE_V)
            swing = magnitude * R_OUT_OHM;
        else
            swing = magnitude * (1.0 + COMPLIANCE_V / fall) / (1.0 / R_OUT_OHM + magnitude / fall);
        return current > 0.0 ? swing : -swing;
    endfunction

    // impedance into IOUT, in Ohm
    task automatic output_impedance(input real freq, output real z_re, z_im);
        real w;
        w = 2.0 * PI * freq;
        divide(1.0, 0.0,
               1.0 / R_OUT_OHM + C_OUT_F * (1.0 - $cos(w * STEP_S)) / STEP_S,
               C_OUT_F * $sin(w * STEP_S) / STEP_S,
               z_re, z_im);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus and correlation, half a step after each model step
    // ------------------------------------------------------------------------

    real t, periods, window_from, window_to, t_end;
    real load_sin = 0.0, load_cos = 0.0;
    real forced_sin = 0.0, forced_cos = 0.0;
    real rest_sum = 0.0;
    integer load_count = 0, forced_count = 0, rest_count = 0;
    real amplitude, phase_deg, zout, zout_phase_deg, offset;
    real r_sel, expected_re, expected_im, expected, expected_phase;
    real clip_source, clip_sink, open_high, open_low;

    initial begin
        void'($value$plusargs("code=%d", code));
        void'($value$plusargs("freq_hz=%f", freq_hz));
        void'($value$plusargs("rload_ohm=%f", rload_ohm));
        require(code >= 0 && code <= 31, "code out of 0..31");
        require(finite(freq_hz) && freq_hz >= 100.0 && freq_hz <= 10.0e6, "freq_hz out of 100 Hz..10 MHz");
        require(finite(rload_ohm) && rload_ohm >= 0.0 && rload_ohm <= 100.0e3, "rload_ohm out of 0..100 kOhm");
        require(rload_ohm * C_OUT_F < 0.4 * STEP_S, "rload_ohm too large for C_OUT_F at a 1 ns step");
        require(rload_ohm * GAIN * VIN_PEAK_V / (R_NOMINAL * (1.0 + (code - 16) / 80.0)) < COMPLIANCE_V,
                "rload_ohm takes IOUT out of the compliance window");

        // parameters from the run folder
        require(finite(SUPPLY_V) && SUPPLY_V >= 3.0 && SUPPLY_V <= 3.6, "SUPPLY_V missing or out of 3.0..3.6 V");
        require(finite(GAIN) && GAIN > 0.5 && GAIN < 1.5, "GAIN out of 0.5..1.5");
        require(finite(I_DC_A) && I_DC_A > -5.0e-6 && I_DC_A < 5.0e-6, "I_DC_A out of +-5 uA");
        require(finite(R_OUT_OHM) && R_OUT_OHM > 1.0e3 && R_OUT_OHM < 1.0e12, "R_OUT_OHM out of range");
        require(finite(C_OUT_F) && C_OUT_F >= 0.0 && C_OUT_F < 100.0e-12, "C_OUT_F out of range");
        require(finite(F_LOOP_HZ) && F_LOOP_HZ > 1.0e5 && F_LOOP_HZ < 1.0e11, "F_LOOP_HZ out of 0.1 MHz..100 GHz");
        require(finite(Q_LOOP) && Q_LOOP > 0.01 && Q_LOOP < 10.0, "Q_LOOP out of 0.01..10");
        require(finite(T_ZERO_S) && T_ZERO_S > -1.0e-6 && T_ZERO_S < 1.0e-6, "T_ZERO_S out of +-1 us");

        // whole periods, at least 10 us of them above 200 kHz, so that the
        // window's ragged end against the 1 ns step stays small
        periods = $ceil(freq_hz * 10.0e-6);
        periods = periods > 2.0 ? periods : 2.0;
        window_from = SETTLE_S;
        window_to   = SETTLE_S + periods / freq_hz;
        t_end = window_to > 21.0e-6 ? window_to : 21.0e-6;

        avdd  = SUPPLY_V;
        avss  = 0.0;
        vref  = SUPPLY_V / 2.0;
        ibias = IBIAS_A;
        trim  = code[4:0];
        vin_sine = vref;
        v_load   = vref;
        v_forced = vref;
        v_clip_high = vref;
        v_clip_low  = vref;
        v_open_high = vref;
        v_open_low  = vref;

        #(STEP_S * 0.5e9);
        t = $realtime * 1.0e-9;
        while (t < t_end) begin
            t = $realtime * 1.0e-9;

            if ($realtime > STEP_S * 1.0e9) begin
                require(finite(i_load) && finite(i_forced) && finite(i_rest) &&
                        finite(i_clip_high) && finite(i_clip_low) && finite(i_open_high) && finite(i_open_low),
                        $sformatf("output not finite at %g s", t));
            end

            // the sine's phase is that of the value the model last read
            if (t >= window_from && t < window_to) begin
                load_sin += i_load * $sin(2.0 * PI * freq_hz * (t - STEP_S * 0.5));
                load_cos += i_load * $cos(2.0 * PI * freq_hz * (t - STEP_S * 0.5));
                load_count += 1;
            end
            if (t >= 1.0e-6 && t < 21.0e-6) begin
                forced_sin += i_forced * $sin(2.0 * PI * ZOUT_FREQ_HZ * (t - STEP_S * 0.5));
                forced_cos += i_forced * $cos(2.0 * PI * ZOUT_FREQ_HZ * (t - STEP_S * 0.5));
                forced_count += 1;
                rest_sum += i_rest;
                rest_count += 1;
            end

            // inputs for the next step
            // the model's output is NaN until its first step
            if (t < t_end) begin
                vin_sine = vref + VIN_PEAK_V * $sin(2.0 * PI * freq_hz * (t + STEP_S * 0.5));
                v_load   = t > STEP_S ? vref + rload_ohm * i_load : vref;
                v_forced = vref + ZOUT_PEAK_V * $sin(2.0 * PI * ZOUT_FREQ_HZ * (t + STEP_S * 0.5));
                v_clip_high = t > STEP_S ? vref + CLIP_LOAD * i_clip_high : vref;
                v_clip_low  = t > STEP_S ? vref + CLIP_LOAD * i_clip_low : vref;
                if (t > STEP_S) begin
                    v_open_high += i_open_high * STEP_S / OPEN_C_F;
                    v_open_low  += i_open_low * STEP_S / OPEN_C_F;
                end
                #(STEP_S * 1.0e9);
            end
        end

        // ------------------------------------------------------------------------
        // Figures
        // ------------------------------------------------------------------------

        require(load_count > 100 && forced_count > 100 && rest_count > 100, "a window holds too few samples");
        amplitude = 2.0 * $sqrt(load_sin ** 2 + load_cos ** 2) / load_count;
        phase_deg = $atan2(load_cos, load_sin) * 180.0 / PI;
        zout      = ZOUT_PEAK_V / (2.0 * $sqrt(forced_sin ** 2 + forced_cos ** 2) / forced_count);
        offset    = rest_sum / rest_count;

        // the forced copy's output leaves IOUT, so the current into it is -i_forced
        zout_phase_deg = -$atan2(-forced_cos, -forced_sin) * 180.0 / PI;
        require(finite(amplitude) && finite(phase_deg) && finite(zout) && finite(zout_phase_deg) && finite(offset),
                "a figure is not finite");

        // closed forms
        r_sel = R_NOMINAL * (1.0 + (code - 16) / 80.0);
        load_transfer(freq_hz, rload_ohm, r_sel, expected_re, expected_im);
        expected = VIN_PEAK_V * $sqrt(expected_re ** 2 + expected_im ** 2);
        expected_phase = $atan2(expected_im, expected_re) * 180.0 / PI;
        require(amplitude > 0.9998 * expected && amplitude < 1.0002 * expected,
                $sformatf("amplitude %g A, equations give %g A", amplitude, expected));
        require(phase_deg > expected_phase - 0.01 && phase_deg < expected_phase + 0.01,
                $sformatf("phase %g deg, equations give %g deg", phase_deg, expected_phase));

        output_impedance(ZOUT_FREQ_HZ, expected_re, expected_im);
        expected = $sqrt(expected_re ** 2 + expected_im ** 2);
        expected_phase = $atan2(expected_im, expected_re) * 180.0 / PI;
        require(zout > 0.9998 * expected && zout < 1.0002 * expected,
                $sformatf("zout %g Ohm, equations give %g Ohm", zout, expected));
        require(zout_phase_deg > expected_phase - 0.01 && zout_phase_deg < expected_phase + 0.01,
                $sformatf("zout phase %g deg, equations give %g deg", zout_phase_deg, expected_phase));

        require(offset > I_DC_A - 1.0e-12 && offset < I_DC_A + 1.0e-12,
                $sformatf("offset %g A, I_DC_A is %g A", offset, I_DC_A));

        // VIN at a rail: the bound, less what the output resistance takes
        expected = core_current(avdd - vref, r_sel);
        require(CLIP_LOAD * (expected > 0.0 ? expected : -expected) < COMPLIANCE_V,
                "the bound into 1 kOhm leaves the compliance window");
        expected = expected / (1.0 + CLIP_LOAD / R_OUT_OHM);
        clip_source = i_clip_high;
        require(clip_source > expected - 1.0e-6 * (expected > 0.0 ? expected : -expected) - 1.0e-15 &&
                clip_source < expected + 1.0e-6 * (expected > 0.0 ? expected : -expected) + 1.0e-15,
                $sformatf("current with VIN at AVDD %g A, equations give %g A", clip_source, expected));

        expected = core_current(avss - vref, r_sel);
        require(CLIP_LOAD * (expected > 0.0 ? expected : -expected) < COMPLIANCE_V,
                "the bound into 1 kOhm leaves the compliance window");
        expected = expected / (1.0 + CLIP_LOAD / R_OUT_OHM);
        clip_sink = i_clip_low;
        require(clip_sink > expected - 1.0e-6 * (expected > 0.0 ? expected : -expected) - 1.0e-15 &&
                clip_sink < expected + 1.0e-6 * (expected > 0.0 ? expected : -expected) + 1.0e-15,
                $sformatf("current with VIN at AVSS %g A, equations give %g A", clip_sink, expected));

        // IOUT open: settled inside the supply
        open_high = v_open_high - vref;
        expected = open_voltage(core_current(VIN_PEAK_V, r_sel), FALL_HIGH_V);
        require(open_high > expected - 1.0e-4 && open_high < expected + 1.0e-4,
                $sformatf("open IOUT at %g V from VREF, equations give %g V", open_high, expected));
        open_low = v_open_low - vref;
        expected = open_voltage(core_current(-VIN_PEAK_V, r_sel), FALL_LOW_V);
        require(open_low > expected - 1.0e-4 && open_low < expected + 1.0e-4,
                $sformatf("open IOUT at %g V from VREF, equations give %g V", open_low, expected));

        $display("amplitude_ua = %.5f", amplitude * 1.0e6);
        $display("phase_deg = %.4f", phase_deg);
        $display("zout_1meg_kohm = %.3f", zout * 1.0e-3);
        $display("zout_1meg_phase_deg = %.4f", zout_phase_deg);
        $display("offset_ua = %.5f", offset * 1.0e6);
        $display("clip_source_ua = %.5f", clip_source * 1.0e6);
        $display("clip_sink_ua = %.5f", clip_sink * 1.0e6);
        $display("open_high_v = %.5f", open_high);
        $display("open_low_v = %.5f", open_low);
        $display("tb_cirque_excite: PASS");
        $finish;
    end

endmodule

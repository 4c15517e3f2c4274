# cirque-excite datasheet

cirque-excite is a trimmed excitation current driver for the bioimpedance channel of a wearable body-composition chip, built as a hard macro in IHP SG13G2 from sg13_hv MOS devices, rppd and rhigh resistors and cap_cmim capacitors. A 200 mV peak sine on VIN about the mid-rail reference VREF leaves IOUT as a 20 µA peak current into tissue, with an output impedance of at least 1350 kOhm at 1 MHz over the corners (CI run, section 5). The amplitude is set by a 5-bit rppd trim ladder, trimmed once on the tester at 27 C and 3.3 V. The macro runs from one 3.0 to 3.6 V supply from -20 to 85 C.

## 1. Description

The driver is a second-generation current conveyor (CCII) whose conveyed Z output is IOUT. A folded-cascode OTA with a PMOS input pair forces the voltage at the selected tap of the ladder to VIN, so the current in the ladder below the tap is

    I(IOUT) = (V(VIN) - V(VREF)) / R_SEL,    R_SEL = 10 kOhm x (1 + (TRIM - 16) / 80)

The OTA's output branch drives both gates of the class-AB output stage, with a floating class-AB pair between them that stays in strong inversion over the whole swing. The output devices supply the ladder current at X, and cascoded replicas on the same gates copy it to Z. The loop is compensated by Miller capacitors on a copy of the output stage, twice its size, that drives its own rppd load to VREF, so no compensation current flows into X or is copied to IOUT. The tap is sensed through a transmission-gate tree that carries no current, so the switches' resistance does not enter the amplitude. A hold circuit, excite_hold (a 220 kOhm rhigh in series with a gyrator inductor of about 450 H, with clamps on its integrator), holds IOUT inside its compliance when the electrodes block DC, and a window on the compensation copy bounds the output current at about 44 µA when VIN sits past its range. A power-good detector, excite_pgood, keeps the core's output steered to VREF by excite_steer until the bias and the supply are up.

The OTA and the CCII, with the current bound, are drawn as one cell, excite_core. The bias block excite_bias, the ladder excite_ladder, excite_hold, excite_pgood, excite_steer and the top level cirque_excite are schematics.

```
             +------------------------------------------+  Z   +-------------+
  VIN ------>| INP            excite_core               |----->| excite_steer|---+--> IOUT
             |  folded-cascode OTA -> Y, ng              |      |  PG: IOUT   |   |
      +----->| INN  class-AB control, output devices     |      |  else: VREF |  excite_hold
      |      |      compensation copy -> REF             |      +------+------+   |
      |      +-------------------+-----------------------+             |          |
      |                          | X                                   PG, PGB    |
      |      +-------------------+-----------------------+             |          |
      +------| SENSE    excite_ladder          TOP        |      +------+------+   |
             |  tap tree <- TRIM4..TRIM0                  |      | excite_pgood|   |
             |                                 REF -------+------+-------------+---+--- VREF
             +--------------------------------------------+
  IBIAS ---> excite_bias ---> VBP VCP VCN VBN (core, hold, power-good)
```

## 2. Pins

The macro has eleven pins, listed below. TRIM4..TRIM0 are static while the driver runs. IOUT's compliance is the range of V(IOUT) over which the output keeps at least 100 kOhm of incremental output impedance (row compliance_zout, section 5).

| Pin | Direction | Range | Nominal | Function |
|---|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | 3.3 V | positive supply |
| AVSS | ground | 0 V | 0 V | ground and substrate |
| VIN | input | VREF ± 200 mV peak, 10 kHz to 1 MHz | VREF ± 200 mV | excitation voltage, from a source of 1 kOhm or less |
| VREF | input | AVDD / 2 | 1.65 V | mid-rail reference and ladder return, from a source of 10 Ohm or less. It must be at AVDD / 2 whenever AVDD and IBIAS are up, because power-good does not watch VREF. |
| IBIAS | input | 8 to 12 µA | 10 µA | bias current sunk by the macro |
| TRIM4..TRIM0 | input | 0 or AVDD | code 16 | trim code, AVDD-level CMOS, TRIM4 the most significant bit |
| IOUT | output | VREF ± 0.5 V (compliance) | 20 µA peak | excitation current |

VREF returns both the ladder's current and the compensation copy's, about three times the signal current (83 µA peak at code 0 with rppd at bcs, from the design review record, section 3.1, finding R2). The fixed error that a 10 Ohm source adds is taken out by the trim.

## 3. Operating conditions

The figures of section 5 hold under the conditions below. The corners of the sign-off runs are named in the last column.

| Condition | Range | Corners |
|---|---|---|
| Supply AVDD | 3.0 to 3.6 V | typical 3.3 V, slow_cold 3.0 V, fast_hot 3.6 V |
| Ambient temperature | -20 to 85 C | typical 27 C, slow_cold -20 C, fast_hot 85 C |
| Process | tt, ss, ff MOS with passives at typ, wcs and bcs | typical tt, slow_cold ss with wcs passives, fast_hot ff with bcs passives |
| IBIAS | 10 µA ± 20% | 10 µA in sign-off, 8 and 12 µA in the crossing runs |
| Load on IOUT | Cole tissue model with 20 nF electrodes, 1 to 5 kOhm, up to 100 pF | per bench, section 5 |
| VIN | VREF ± 200 mV peak, 10 kHz to 1 MHz | 100 kHz and 1 MHz |


## 4. Figures and their runs

Every figure names the run that made it and the netlist that run simulated. The runs are these:

| Run | Command | Netlist |
|---|---|---|
| CI | `signoff run signoff/cirque_excite.toml` in the CI run of 2026-12-24 at commit bc83ed9, three corners, ten fixed-seed mismatch samples where a row has them | extracted excite_core (capacitance only), with excite_bias, excite_ladder, excite_hold, excite_pgood, excite_steer and the top level as schematics |
| CI core | `signoff run signoff/excite_core.toml` in the same CI run | extracted excite_core alone |
| CI at eb8a70c | both configurations in the CI run of 2026-12-24 at commit eb8a70c, with the same circuits as bc83ed9 and shorter hold_step, hold_open and loop benches | as CI |
| layout | `make layout` and `signoff run signoff/excite_core.toml` at commit 02413e2, with the same core netlist as the CI runs and a tap between the pieces of three wide NMOS rows (section 9) | layout/excite_core.py, circuit/excite_core.sp |
| fastest loop | `signoff sim crossing/crossing.toml loop --corner fastest_loop` of 2026-12-24, codes 0 and 31, VIN at VREF and either peak (design review record, section 4) | as CI |
| crossing | `make crossing` of 2026-12-23, twelve crossing corners and slow_cold, no mismatch (design review record, section 4) | the design of 2026-12-23 before the current bound, the hold and power-good, extracted core with excite_bias and excite_ladder as schematics |
| mismatch | `make mismatch` of 2026-12-23, 100 samples at typical and slow_cold (design review record, section 5) | as crossing |
| plots | `make plots` of 2026-12-23 (section 6) | as crossing, except the impedance curve, drawn again on 2026-12-23 with the first hold, before its clamps, power-good and the steering |
| model | `make model-codes`, `make model-frequency` and `make trim-yield` of 2026-12-23 (section 7) | the real-number model, with parameters from the model bench on the design before the current bound, the hold and power-good |

The figures of sections 5, 8, 9 and 10 come from the first five runs, which simulate the design as it stands, except that the CI runs and the fastest loop simulated the core's layout before the taps between the pieces of its wide NMOS rows (section 9). The curves of section 6, the trim yield of section 7 and the model's records in doc/records come from the last four, made on the design before the current bound, the hold and power-good, and have not been made again.

## 5. Electrical characteristics

The tables below give each row of the specification and each of the project's own rows from the CI run at bc83ed9, except ladder_middle, which comes from the CI run at eb8a70c. Typical is the figure at typical (tt, 3.3 V, 27 C), or the median where typical gives several codes, conditions, frequencies or samples. Worst is taken over the three corners (typical, slow_cold and fast_hot, section 3) and over the ten fixed-seed mismatch samples where the row has them, and the last column names the case that gives it. The core is the extracted netlist in every run. The ladder rows simulate the ladder's schematic alone, hold_impedance and hold_capacitance the hold's schematic alone, and the model rows the real-number model.

### 5.1 Rows of the specification

The rows of the specification are listed below.

| Row | Conditions | Limit | Typical | Worst | Where |
|---|---|---|---|---|---|
| amplitude_trimmed | trimmed at 27 C and 3.3 V, held at 3.0 and 3.6 V, -20 and 85 C, 100 kHz into 1 kOhm | at most 3 % | 0.28 % | 0.69 % | typical, 85 C, 3.6 V |
| untrimmed_spread | code 16, 27 C, 3.3 V, 100 kHz into 1 kOhm | reported | -0.87 % | -8.9 to +8.6 % | over the corners |
| function_typical | code 16, Cole load, 10 kHz, 100 kHz and 1 MHz | at most 3 % | 0.23 % | 1.59 % | typical, 1 MHz |
| function_corners | code 16, untrimmed, Cole load, 10 kHz and 1 MHz | at most 15 % | 0.90 % | 9.2 % | slow_cold, 1 MHz |
| flatness (stretch) | 10 kHz to 1 MHz into 1 kOhm | at most 0.5 dB | 0.12 dB | 0.14 dB | fast_hot |
| zout_1meg | 1 MHz, code 16 | at least 100 kOhm | 1419 kOhm | 1350 kOhm | slow_cold |
| zout_5meg (stretch) | 5 MHz, code 16 | at least 50 kOhm | 292 kOhm | 278 kOhm | slow_cold |
| thd_1meg | 1 MHz into 5 kOhm, at the trimmed code | at most -40 dBc | -54.2 dBc | -53.5 dBc | fast_hot |
| phase_margin | X-node loop, 5 kOhm and 100 pF on IOUT, codes 0, 16 and 31, VIN at VREF and either peak | at least 55 deg | 77.0 deg | 72.7 deg | fast_hot, code 31, VIN at VREF + 0.2 V |
| dc_output_current | code 16, VIN at VREF, before trim, magnitude | at most 1 µA | 0.13 µA | 0.27 µA | fast_hot |
| supply_current | full sine at 100 kHz, IBIAS excluded | at most 730 µA | 247 µA | | typical only |
| model_agreement | model against transistors, code 16, 100 kHz into 1 kOhm | at most 2 % | 0.0058 % | 0.0091 % | slow_cold |

The core's own configuration gives zout_1meg_core of at least 1350 kOhm (slow_cold) in the same CI run.

### 5.2 Rows of the project

The project's own rows are listed below. Their conditions are given in short, and signoff/cirque_excite.toml states them in full.

| Row | Conditions | Limit | Typical | Worst | Where |
|---|---|---|---|---|---|
| gain_margin | as phase_margin | at least 10 dB | 17.1 dB | 15.1 dB | slow_cold, code 31, VIN at VREF + 0.2 V |
| x_range | code 0, VIN 250 mV past VREF | at least 0.3 V | | 0.370 V | slow_cold only |
| tail_headroom | X-range sweep | at least 0.2 V | | 0.41 V | slow_cold only |
| ladder_tc | R_SEL at code 16, -20 to 85 C | within ±170 ppm/K | -0.6 ppm/K | -16.8 ppm/K | fast_hot |
| ladder_middle | R_SEL at code 16 | 9.7 to 10.3 kOhm | 9.99 kOhm | | typical only |
| compliance_zout | V(IOUT) at VREF ± 0.5 V, VIN at either peak, codes 0 and 31 | at least 100 kOhm | 195 kOhm | 127 kOhm | fast_hot, code 0, VIN at VREF + 0.2 V |
| overrange_current | DC sweep of VIN from AVSS to AVDD, codes 0 and 31, 100 Ohm and 1 kOhm | at most 50 µA | 36.2 µA | 43.3 µA | fast_hot, code 0, 100 Ohm |
| overrange_mismatch | as overrange_current, ten samples | at most 50 µA | | 43.78 µA | fast_hot, code 0, 100 Ohm |
| linearity_250mv | 250 mV peak against 1.25 times 200 mV, code 0 into 1 kOhm, 10 and 100 kHz | at most 0.5 % | 0.0028 % | 0.0031 % | fast_hot, 100 kHz |
| linearity_mismatch | as linearity_250mv, ten samples | at most 0.5 % | | 0.0109 % | fast_hot, 100 kHz |
| load_100k | 20 kOhm against 1 kOhm, code 16, 100 kHz | within ±0.3 % | -0.029 % | -0.031 % | fast_hot |
| load_10k | 20 kOhm against 1 kOhm, code 16, 10 kHz | within ±0.5 % | -0.014 % | -0.024 % | fast_hot |
| zout_10k | 10 kHz, with the hold | at least 5000 kOhm | 28,615 kOhm | 26,727 kOhm | slow_cold |
| zout_100k | 100 kHz, with the hold | at least 10,000 kOhm | 14,667 kOhm | 14,036 kOhm | slow_cold |
| zout_1meg_hold | 1 MHz, with the hold | at least 1000 kOhm | 1419 kOhm | 1350 kOhm | slow_cold |
| noise_10k | .noise at 10 kHz with the 1 kOhm load's own noise, code 16 | at most 10 pA/√Hz | 8.77 pA/√Hz | 9.46 pA/√Hz | fast_hot |
| hold_impedance | least \|Z\| of the hold alone, 10 to 200 kHz | at least 20 MOhm | 26.0 MOhm | 24.6 MOhm | slow_cold |
| hold_capacitance | the hold alone, from its admittance at 1 MHz | at most 30 fF | 28.8 fF | 29.0 fF | slow_cold |
| hold_offset | IOUT against VREF 60 ms into electrodes that block DC | at most 0.45 V | 0.008 V | 0.076 V | slow_cold |
| hold_amplitude | untrimmed, into the same electrodes once IOUT has settled | at most 15 % | 0.87 % | 8.9 % | slow_cold |
| hold_step_excursion | 1 µA of DC error from power-up into two electrodes of 1 nF to 1 µF with 1 kOhm, ramps of 10 µs and 10 ms | at most 0.45 V | 0.23 V | 0.72 V (missed) | fast_hot, 1 nF, 10 ms ramp |
| hold_step_ringing | as hold_step_excursion | at most 0.5 | 0 | 0.033 | fast_hot, 10 nF, 10 µs ramp |
| hold_open_settled | IOUT open after ten cycles of the sine at 100 kHz | at most 10 mV | 7.1e-6 mV | 7.1e-6 mV | typical |
| hold_recovery | release after 20 ms pulled to a rail through 100 kOhm, 1 nF and 10 nF electrodes | at most 5 ms | 1.57 ms | 2.69 ms | fast_hot, 10 nF, pulled to AVSS |
| powerup_glitch | largest \|IOUT\| in the first 30 µs, IBIAS ramped with AVDD | at most 20 µA | 0.14 µA | 0.16 µA | slow_cold |
| powerup_current | supply ramps of 10 µs, 1 ms and 10 ms into 1 kOhm | at most 1 µA | 0.006 µA | 0.157 µA | slow_cold, 10 µs ramp |
| model_amplitude | the model, code 16, 100 kHz into 1 kOhm | 19.4 to 20.6 µA | 19.95 µA | | typical only |

Every row is met except hold_step_excursion into 1 nF on the 10 ms supply ramp, which stands in signoff/pending (section 10). The CI run at eb8a70c gave it again as 0.577 V at typical and 0.719 V at fast_hot. The CI run at 03528e9, the first on the layout with the taps of section 9, drew other mismatch samples, because the kit's draws follow the order of the devices in the core's extraction. In that run hold_offset and hold_amplitude gave no value at fast_hot, sample 8, where Newton did not find the operating point and the bench refused the transient fallback's unsettled start, and both stand in signoff/pending with operating_point_fallback (section 10).

The loop at the fastest crossing (ff, 3.0 V, -20 C, rppd wcs, MIM bcs, IBIAS 12 µA), run again with the power-good detector, the steering and the clamped hold in place, keeps 65.7 deg of phase margin and 14.0 dB of gain margin at code 31 with VIN at VREF + 0.2 V (fastest loop, section 4). The other crossing corners and the 100-sample mismatch run have not been run on the current design.

## 6. Typical curves

The curves below are made by `make plots`, which runs plots/plots.py over `signoff sim` runs of plots/plots.toml on the CI netlist. Their figures are in doc/plots/curves.txt, which the same script writes.

The output current into 1 kOhm at code 16 falls by 1.9 dB at 5 MHz at typical, with -9.8 deg of phase at 1 MHz. The -3 dB frequency is 5.9 MHz at fast_hot and 9.2 MHz at slow_cold.

![Output current against frequency](plots/transfer.png)

The curve is drawn with the hold in place (make plots PLOTS=impedance): the hold's inductance sets the impedance below its peak near 25 kHz, and the cascoded replicas' capacitance above it, with 1414 to 1576 kOhm at 1 MHz and 151 to 163 kOhm at 10 MHz over the corners.

![Output impedance against frequency](plots/impedance.png)

The X-node loop at the fastest crossing (ff, 3.0 V, -20 C, rppd wcs, MIM bcs, IBIAS 12 µA, code 31) keeps 65.3 deg of phase margin and 14.1 dB of gain margin with VIN at VREF + 0.2 V.

![Loop gain at the fastest crossing](plots/loop_gain.png)

THD into 5 kOhm at code 16 and typical is -53.6 dBc at 1 MHz and rises to -41.7 dBc at 2 MHz, outside the operating range.

![THD against frequency](plots/distortion.png)

Before trim, the amplitude at code 16 spreads from -9.2% (slow_cold) to +8.2% (fast_hot) over 20 mismatch samples a corner. After one trim at 27 C and 3.3 V, every sample is within 0.69% at the four supply and temperature extremes.

![Amplitude spread before and after trim](plots/trim_spread.png)

On the ladder's schematic, R_SEL measures 7.994, 9.992 and 11.865 kOhm at codes 0, 16 and 31 at typical, against 8.000, 10.000 and 11.875 kOhm for the law. Scaled to its own value at code 16, every step follows the law within 0.35 ppm at all three corners, so the trim law holds at every code.

![R_SEL against code](plots/ladder_law.png)

## 7. Trim procedure

The part is trimmed once, on the tester, at 27 C and 3.3 V. TRIM is set to 16, VIN carries 200 mV peak at 100 kHz, IOUT drives 1 kOhm to VREF, and the amplitude of the load current is measured. trim/excite_trim.py reads that measurement as exactly one line of two fields:

    code=16 amplitude_ua=19.874

The code must be an integer and the amplitude a positive decimal number in µA peak, without an exponent. The procedure prints the code

    code = round(16 + (A / 20 µA - 1) x 80)

with halves rounded away from zero, and exits 0. It refuses, with one line on stderr and exit code 2, a reading taken at any code other than 16, an amplitude off from 20 µA by a factor of two or more, a result outside 0 to 31, and a missing or garbled reading. The code is written once to TRIM4..TRIM0 and held.

The model's trim yield run (`make trim-yield`, doc/records/trim_yield.md) trims 1000 synthetic parts with this procedure and holds each at the four supply and temperature extremes. Each part's gain and offset are drawn from the process spread of model-bench runs at ss, tt and ff and from the mismatch spread of 20 samples at typical. All 1000 parts pass, with a worst error of -0.852 % at 3.6 V and 85 C, and codes from 10 to 22. One code moves R_SEL by 1.25 %, so rounding alone can leave 0.63 %. The draw leaves out cross corners of MOS against the passives, mismatch of the loop and output-impedance terms, ladder segment mismatch and tester error, as the record states.


## 8. Real-number model

model/cirque_excite.sv is a real-number SystemVerilog model of the macro for chip simulation. It runs in Icarus Verilog with `iverilog -g2012`. Its ports are the macro's pins as reals (volts and amps) and the trim bits as logic. The load's voltage at IOUT comes in as v_iout and the current that leaves IOUT goes out as i_iout:

    R_SEL    = R_NOMINAL_OHM x (1 + (code - 16) / 80)
    i_core   = GAIN / R_SEL x H(s) (VIN - VREF) + I_DC_A,  clipped to -I_BOUND_SINK_A .. I_BOUND_SOURCE_A
    i_iout   = i_core x f(v_iout - VREF) - (v_iout - VREF) / R_OUT_OHM - C_OUT_F x dv_iout/dt
    H(s)     = (1 + s T_ZERO_S) / (1 + s / (w0 Q_LOOP) + s^2 / w0^2),  w0 = 2 pi F_LOOP_HZ

f is 1 inside the compliance window, VREF ± COMPLIANCE_V, and falls in a straight line to 0 over FALL_HIGH_V above it and FALL_LOW_V below it, so that an open IOUT settles near the transistors' own open-load voltage.

The model bench (benches/model.tcl) takes the parameters at each corner from transistor runs of the CI netlist. The table below gives where each comes from.

| Parameter | Source |
|---|---|
| GAIN | AC transfer into a short at 1 kHz at code 16, times 10 kOhm |
| F_LOOP_HZ, Q_LOOP, T_ZERO_S | fit to the normalised transfer up to 4.5 MHz, which fails the bench when its largest misfit exceeds 2.5 % |
| R_OUT_OHM, C_OUT_F | admittance at IOUT up to 1 MHz |
| I_DC_A | 20 µs transient with VIN at VREF |
| I_BOUND_SOURCE_A, I_BOUND_SINK_A | current into 1 kOhm with VIN at AVDD and at AVSS, with the load's share in R_OUT_OHM put back |
| COMPLIANCE_V | 0.5 V, the window of compliance_zout |
| FALL_HIGH_V, FALL_LOW_V | the span past the window that puts the open-load voltage where the transistors' is, with VIN at either peak |

The loop terms are a fit and not circuit constants, so the parameters of one corner belong together and must not be interpolated one by one. The output admittance is still R_OUT_OHM in parallel with C_OUT_F, and the hold's resistance in series with its inductance is not modelled (model_hold_admittance, section 10). The parameter values that the bench wrote in the CI run were not kept, so none is given here.

The model is evaluated every STEP_S (1 ns by default), with H(s) discretised by the bilinear transform. The load is read once a step, so a resistive load R_L must keep R_L x C_OUT_F below STEP_S / 2, and a larger load needs a longer step. The testbench keeps a margin and refuses a load above 0.4 STEP_S / C_OUT_F. Outside 3.0 to 3.6 V of supply or 8 to 12 µA of IBIAS, and while a trim bit is unknown, i_iout is NaN, the real-number form of X.

The model's own testbench, model/tb_cirque_excite.sv, runs seven copies of the model: 200 mV peak at VIN into a load (100 kHz into 1 kOhm at code 16 by default), 100 mV peak at 1 MHz forced on IOUT, the model at rest with VIN and IOUT at VREF, VIN at either rail into 1 kOhm, and VIN at either peak into an open IOUT with 20 pF of wiring. It checks every output sample for a finite value. It checks the amplitude and phase of the load current and the magnitude and phase of the output impedance against the model's equations in closed form, as the model runs them (bilinear H(s), the capacitor's current as a backward difference, the load one step late), within 0.02 % and 0.01 deg. It checks the offset against I_DC_A within 1 pA, the currents at either rail against the bounds within 1 ppm, and the open-load voltages within 0.1 mV. It fails when its parameter file is missing or a parameter or setting is out of range (VIN from 100 Hz to 10 MHz). The model bench then compares the model's amplitude with the transistors' amplitude from a transient of the same run. That comparison is the specification's row model_agreement, at most 2 % at each corner.

In the CI run at bc83ed9 the model's amplitude was within 0.0058 % of the transistors' at typical and within 0.0091 % at every corner, the worst at slow_cold, and the model gave 19.95 µA at typical, code 16 (model_amplitude, 19.4 to 20.6 µA). The model has not been compared with the transistors over frequency on the current design. doc/records/codes.md and doc/records/frequency.md record its amplitude and phase at every code and from 1 kHz to 5 MHz with the parameters of the design before the bound and the hold (section 4).

## 9. Layout

excite_core is drawn by layout/excite_core.py from the kit's PCells and measures 79.88 µm by 565.11 µm (45,141 µm², as `make layout` printed it in the layout run of section 4). The input pair, the folding sinks and the load mirror are common-centroid, and each output device is interleaved with its Z replica, with dummies at the row ends. Guard rings surround the input pair and both halves of the output stage. The bound's threshold resistors are interleaved legs in a mirror-symmetric order, its comparator and mirror pairs are common-centroid, and its two 3 pF MIMs stand over the threshold and pair rows. Every row that has taps of its own has one at each end (the input pair and the output stage have their guard rings instead), and a substrate row whose NMOS would lie farther than 18 µm from those taps has a tap between every two pieces as well, against the 20 µm of the kit's latch-up rule LU.b. The farthest point of an NMOS active area from a substrate tie is 17.45 µm, in the compensation's NMOS row, as measured once on the GDS of the layout run (design failure 47 in doc/failures.md). The layout run found no DRC error, an LVS match of 60 devices and 11 ports, 1791 fF of wiring and zout_1meg_core of 1350.2 kOhm at slow_cold, and ended `SIGNOFF PASS`, as `signoff run signoff/excite_core.toml` did in both CI runs of section 4. The CI runs simulated the layout before the middle taps, whose extraction by `signoff run signoff/excite_core.toml --only pex,spec` at 4cc3e4b had 1787 fF of wiring and differed by at most 1.3 fF between any two nets. The bias block, the ladder, the hold, the power-good detector, the steering and the top level are not drawn yet.

The core's ports are labelled on Metal3 in its top cell, as listed below.

| Port | Net in the macro |
|---|---|
| AVDD, AVSS | supplies |
| INP | VIN |
| INN | SENSE, the ladder's tap |
| X | top of the ladder |
| Z | ZOUT, to IOUT through excite_steer after power-good |
| REF | VREF, return of the compensation copy |
| VBP, VCP, VCN, VBN | bias and cascode voltages from excite_bias |

The picture below is made by `make picture` from the same layout.

![excite_core layout](excite_core_layout.png)

## 10. Verification status

The final CI run of 2026-12-24, at commit eb8a70c, ended `SIGNOFF OPEN` for `signoff run signoff/cirque_excite.toml` and `SIGNOFF PASS` for `signoff run signoff/excite_core.toml`. The first met 35 of its 36 specification items, with hold_step_excursion on the pending list, and caught both circuit faults, trim_bit_order and ladder_unit_length (the ladder's unit drawn 1.645 µm long instead of 1.465 µm, which ladder_middle catches). It noted operating points reached only through ngspice's transient fallback in ten benches. The second checked DRC, LVS, extraction and zout_1meg_core on the drawn core. pytest ran 155 tests, all passed.

signoff/pending, which CI prints, holds the items below.

| Item | State |
|---|---|
| hold_step_excursion | Into 1 nF on a 10 ms supply ramp IOUT - VREF peaks at 0.72 V against 0.45 V, because power-good rises before the hold can sink the 1 µA error. Three attempts are recorded. |
| hold_offset_term | The hold's offset drives 79.2 nA at 4 sigma into 1 kOhm at fast_hot and 52.9 nA at typical (CI run at 35da040), against a budget line of 50 nA. |
| model_hold_admittance | The model's output admittance is still a resistor in parallel with a capacitor. |
| hold_offset, hold_amplitude | In the CI run at 03528e9 the hold bench gave no value at fast_hot, sample 8, where the operating point was not found; five more runs fell back and read 0.9 to 4.2 mV of offset, not the settled state, against 7.7 to 144 mV where the operating point converged (doc/failures.md, failure 48). |
| hold_open_fast_hot_state | In the CI run at 941e046 hold_open at fast_hot started from the transient fallback, so its late window saw the hold's fast mode fading (0.204 mV) and not the settled hold. |
| operating_point_fallback | Some operating points, 23 of the 120 trim runs among them in the CI run at 03528e9, come only from ngspice's transient fallback, and which runs fall back moves with the mismatch draws. The zout deck's plain `ac` converges at every corner. |
| leadoff_recovery | After 30 ms of lead-off with the sine running, the hold's integrator stands inside its clamps, so the fast mode does not start, and IOUT - VREF is still 0.68 V 10 ms after the reconnection (`make leadoff`, typical). No attempt is recorded. |

The following were not done. The bias block, the ladder, the hold, the power-good detector, the steering and the top level are not drawn, so their wiring is not extracted. The EN pin is not built. Antenna rules and voltages across devices are not checked by signoff. ngspice's devices are silent in transient, so the only noise figure is the .noise one of the row noise_10k. The model's loop terms carry no mismatch. The curves, the crossing and mismatch runs and the model's records of section 4 were not made again on the current design.

# cirque-excite datasheet

cirque-excite is a trimmed excitation current driver for the bioimpedance channel of a wearable body-composition chip, built as a hard macro in IHP SG13G2 from sg13_hv MOS devices, rppd and rhigh resistors and cap_cmim capacitors. A 200 mV peak sine on VIN about the mid-rail reference VREF leaves IOUT as a 20 µA peak current into tissue, with an output impedance of at least 195 kOhm at 1 MHz over the corners (CI run, section 5). The amplitude is set by a 5-bit rppd trim ladder, trimmed once on the tester at 27 C and 3.3 V. The macro runs from one 3.0 to 3.6 V supply from -20 to 85 C.

## 1. Description

The driver is a second-generation current conveyor (CCII) whose conveyed Z output is IOUT. A folded-cascode OTA with a PMOS input pair forces the voltage at the selected tap of the ladder to VIN, so the current in the ladder below the tap is

    I(IOUT) = (V(VIN) - V(VREF)) / R_SEL,    R_SEL = 10 kOhm x (1 + (TRIM - 16) / 80)

The OTA's output branch drives both gates of the class-AB output stage, with a floating class-AB pair between them that stays in strong inversion over the whole swing. The output devices supply the ladder current at X, and cascoded replicas on the same gates copy it to Z. The loop is compensated by Miller capacitors on a copy of the output stage, twice its size, that drives its own rppd load to VREF, so no compensation current flows into X or is copied to IOUT. The tap is sensed through a transmission-gate tree that carries no current, so the switches' resistance does not enter the amplitude. A hold circuit, excite_hold (a 220 kOhm rhigh in series with a gyrator inductor of about 450 H, with clamps on its integrator), holds IOUT inside its compliance when the electrodes block DC, and a window on the compensation copy bounds the output current at about 44 µA when VIN sits past its range. A power-good detector, excite_pgood, keeps the core's output steered to VREF by excite_steer until the bias and the supply are up. Their figures, from the CI run at bc83ed9, are in the README, sections 3 and 8, and take the place of this sheet's older figures where the two differ.

The OTA and the CCII are drawn as one cell, excite_core. The bias block excite_bias, the ladder excite_ladder and the top level cirque_excite are schematics.

```
             +------------------------------------------+   Z
  VIN ------>| INP            excite_core               |------+--> IOUT
             |  folded-cascode OTA -> Y, ng              |      |
      +----->| INN  class-AB control, output devices     |     excite_hold
      |      |      compensation copy -> REF             |      |
      |      +-------------------+-----------------------+      |
      |                          | X                            |
      |      +-------------------+-----------------------+      |
      +------| SENSE    excite_ladder          TOP        |      |
             |  tap tree <- TRIM4..TRIM0                  |      |
             |                                 REF -------+------+--- VREF
             +--------------------------------------------+
  IBIAS ---> excite_bias ---> VBP VCP VCN VBN (core)
```

## 2. Pins

The macro has eleven pins, listed below. TRIM4..TRIM0 are static while the driver runs. IOUT's compliance is the range of V(IOUT) over which the output keeps at least 100 kOhm of incremental output impedance (row compliance_zout, section 5).

| Pin | Direction | Range | Nominal | Function |
|---|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | 3.3 V | positive supply |
| AVSS | ground | 0 V | 0 V | ground and substrate |
| VIN | input | VREF ± 200 mV peak, 10 kHz to 1 MHz | VREF ± 200 mV | excitation voltage, from a source of 1 kOhm or less |
| VREF | input | AVDD / 2 | 1.65 V | mid-rail reference and ladder return, from a source of 10 Ohm or less |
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
| CI | `signoff run signoff/cirque_excite.toml` in the final CI run of 2026-12-23 at commit 00264af, three corners, ten fixed-seed mismatch samples where a row has them | extracted excite_core (capacitance only), schematic excite_bias, excite_ladder and top level |
| CI core | `signoff run signoff/excite_core.toml` in the same CI run | extracted excite_core alone |
| crossing | `make crossing` of 2026-12-23, twelve crossing corners and slow_cold, no mismatch (design review record, section 4) | as CI |
| mismatch | `make mismatch` of 2026-12-23, 100 samples at typical and slow_cold (design review record, section 5) | as CI |
| plots | `make plots` of 2026-12-23 (section 6) | as CI |
| model | `make model-codes`, `make model-frequency` and `make trim-yield` of 2026-12-23 (sections 7 and 8) | the real-number model, with parameters from the model bench on the CI netlist |

## 5. Electrical characteristics

The table below gives each row of the specification and each of the project's own rows. Min, Typ and Max are taken over the CI run: the three corners, and the ten fixed-seed mismatch samples where a row has them. Typ is the figure at typical, or the median where typical gives several (codes, conditions, frequencies or samples). The last column gives the worst figure of the runs outside CI, where they cover the row, with its run and corner. Every figure comes from the extracted core with excite_bias, excite_ladder and the top level as schematics, except R_SEL's drift (ladder schematic alone) and the model's rows (the real-number model). signoff labels these rows "met on the schematic" because the bias block and the ladder are schematics. The core in every run is the extracted netlist.

| Parameter | Conditions | Limit | Min | Typ | Max | Worst outside CI |
|---|---|---|---|---|---|---|
| Amplitude error after trim (amplitude_trimmed) | trimmed at 27 C and 3.3 V, held at 3.0 and 3.6 V, -20 and 85 C, 100 kHz into 1 kOhm | at most 3 % | 0.006 % | 0.137 % | 0.689 % | 0.771 % (mismatch, slow_cold, 3.0 V, 85 C); 0.852 % (model, trim yield of 1000 parts) |
| Amplitude error before trim (untrimmed_spread) | code 16, 27 C, 3.3 V, 100 kHz into 1 kOhm | reported | -9.19 % | -1.25 % | +7.95 % | -9.23 % (mismatch, slow_cold); +8.17 % (plots, fast_hot) |
| Amplitude error into the Cole load (function_typical) | code 16, typical, 10 kHz, 100 kHz and 1 MHz | at most 3 % | 0.46 % | 0.57 % | 1.71 % | |
| Amplitude error into the Cole load (function_corners) | code 16, 10 kHz and 1 MHz, untrimmed | at most 15 % | 0.57 % | 1.14 % | 9.23 % | 9.95 % (crossing, slow_cold, IBIAS 8 µA, 1 MHz) |
| Amplitude flatness (flatness, stretch) | 10 kHz to 1 MHz into 1 kOhm | at most 0.5 dB | 0.103 dB | 0.112 dB | 0.134 dB | |
| Output impedance (zout_1meg) | 1 MHz, code 16 | at least 100 kOhm | 195.1 kOhm | 294.7 kOhm | 402.6 kOhm | |
| Output impedance (zout_5meg, stretch) | 5 MHz, code 16 | at least 50 kOhm | 173.5 kOhm | 227.6 kOhm | 258.9 kOhm | |
| Output impedance over the compliance (compliance_zout) | V(IOUT) at VREF ± 0.5 V, VIN at either peak, codes 0 and 31 | at least 100 kOhm | 195.6 kOhm | 298.4 kOhm | 415.0 kOhm | |
| THD (thd_1meg) | 1 MHz into 5 kOhm, at the trimmed code | at most -40 dBc | -54.1 dBc | -53.6 dBc | -52.9 dBc | -48.4 dBc (crossing, fast_hot, IBIAS 8 µA) |
| Phase margin of the X-node loop (phase_margin) | 5 kOhm and 100 pF on IOUT, codes 0, 16, 31, VIN at VREF and either peak | at least 55 deg | 72.2 deg | 76.6 deg | 82.8 deg | 65.3 deg (crossing, fastest_loop, code 31, VREF + 0.2 V) |
| Gain margin of the X-node loop (gain_margin) | as phase_margin | at least 10 dB | 15.1 dB | 17.0 dB | 19.5 dB | 14.1 dB (crossing, fastest_loop, code 31, VREF + 0.2 V) |
| DC output current (dc_output_current) | code 16, VIN at VREF, before trim, magnitude | at most 1 µA | 0.0003 µA | 0.174 µA | 0.506 µA | 0.628 µA (mismatch, typical) |
| Supply current (supply_current) | typical, full sine at 100 kHz, IBIAS excluded | at most 730 µA | | 218 µA | | 262 µA (crossing, fast_hot, IBIAS 12 µA) |
| IOUT after the hold settles (hold_offset) | 60 ms into electrodes that block DC | at most 0.45 V | 0.0001 V | 0.053 V | 0.203 V | |
| Amplitude into those electrodes (hold_amplitude) | untrimmed, once IOUT has settled | at most 15 % | 0.50 % | 1.08 % | 9.12 % | |
| X swing (x_range) | slow_cold, code 0, VIN 250 mV past VREF | at least 0.3 V | | | 0.370 V at slow_cold | |
| OTA tail headroom (tail_headroom) | slow_cold, X-range sweep | at least 0.2 V | | | 0.414 V at slow_cold | |
| R_SEL drift (ladder_tc) | code 16, -20 to 85 C | within ±170 ppm/K | -16.8 ppm/K | -0.6 ppm/K | +13.0 ppm/K | |
| Power-up glitch (powerup_glitch) | largest IOUT in the first 30 µs, IBIAS ramped with AVDD | at most 20 µA | 3.3 µA | 9.3 µA | 13.3 µA | 16.4 µA (crossing, ss_passives_bcs) |
| Model against transistors (model_agreement) | code 16, 100 kHz into 1 kOhm, amplitude | at most 2 % | 0.0033 % | 0.0033 % | 0.0044 % | |
| Model amplitude (model_amplitude) | typical, code 16, 100 kHz into 1 kOhm | 19.4 to 20.6 µA | | 19.884 µA | | |

The crossing run covers twelve corners past the locked three, with slow_cold repeated for the X-range sweep, and the mismatch run 100 samples at typical and slow_cold (design review record, sections 4 and 5). No row is missed in either. Rows that neither run covers have an empty last column. The core's own configuration gives zout_1meg_core of 195.1 kOhm at fast_hot in the same CI run.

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
    i_core   = GAIN / R_SEL x H(s) (VIN - VREF) + I_DC_A
    i_iout   = i_core - (v_iout - VREF) / R_OUT_OHM - C_OUT_F x dv_iout/dt
    H(s)     = (1 + s T_ZERO_S) / (1 + s / (w0 Q_LOOP) + s^2 / w0^2),  w0 = 2 pi F_LOOP_HZ

The model bench (benches/model.tcl) takes the parameters at each corner from transistor runs of the CI netlist. GAIN is the AC transfer into a short at 1 kHz, times 10 kOhm. The loop terms are fitted to the normalised transfer up to 4.5 MHz, and the fit fails the bench when its largest misfit exceeds 2.5%. R_OUT_OHM and C_OUT_F come from the admittance at IOUT up to 1 MHz, and I_DC_A from a 20 µs transient with VIN at VREF.

The table below lists the parameters that the model bench wrote in the CI run. GAIN is the transfer at code 16 over 1/R_NOMINAL_OHM, so it carries the corner's spread of the ladder and of the loop gain.

| Parameter | Unit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| GAIN | 1 | 0.99766 | 0.91998 | 1.08927 |
| R_NOMINAL_OHM | Ohm | 10,000 | 10,000 | 10,000 |
| I_DC_A | nA | -3.68 | -2.24 | -6.94 |
| F_LOOP_HZ | MHz | 24.08 | 4.10 | 24.95 |
| Q_LOOP | 1 | 0.247 | 0.426 | 0.215 |
| T_ZERO_S | ns | 0 | 67.9 | -2.8 |
| R_OUT_OHM | kOhm | 299.3 | 415.8 | 196.4 |
| C_OUT_F | fF | 91.6 | 97.0 | 86.2 |
| Largest misfit of H(s) up to 4.5 MHz | % | 1.00 | 0.93 | 0.37 |

The loop terms are a fit and not circuit constants. At typical and fast_hot the fit is a dominant pole near 6 MHz with a second pole near 100 MHz, and at fast_hot a right-half-plane zero at 57 MHz as well. At slow_cold a zero at 2.3 MHz nearly cancels a pole at 2.3 MHz, and the dominant pole lies at 7.3 MHz. The misfit is nearly flat in a weak zero, so the fit keeps the smallest zero whose misfit is within 0.1 % of the least, which keeps the shape from jumping between corners. The fits match the transistors' response within 1.0 % up to 4.5 MHz and within 1.7 % at 5 MHz (from the model bench's AC runs in the CI run). The parameters of one corner belong together and must not be interpolated one by one.

The model is evaluated every STEP_S (1 ns by default), with H(s) discretised by the bilinear transform. The load is read once a step, so a resistive load R_L must keep R_L x C_OUT_F below STEP_S / 2 (about 5 kOhm at 1 ns), and a larger load needs a longer step. The testbench keeps a margin and refuses a load above 0.4 STEP_S / C_OUT_F, about 4 kOhm. Outside 3.0 to 3.6 V of supply or 8 to 12 µA of IBIAS, and while a trim bit is unknown, i_iout is NaN, the real-number form of X.

The model's own testbench, model/tb_cirque_excite.sv, runs three copies of the model: 200 mV peak at VIN into a load (100 kHz into 1 kOhm at code 16 by default), 100 mV peak at 1 MHz forced on IOUT, and both at rest. It checks every output sample for a finite value, and checks the amplitude and phase of the load current and the magnitude and phase of the output impedance against the model's equations in closed form, as the model runs them (bilinear H(s), the capacitor's current as a backward difference, the load one step late), within 0.02% and 0.01 deg. It checks the offset against I_DC_A, and fails when its parameter file is missing or a parameter or setting is out of range (VIN from 100 Hz to 10 MHz). The model bench then compares the model's amplitude with the transistors' amplitude from a transient of the same run. That comparison is the specification's row model_agreement, at most 2% at each corner.

The agreement at each corner in the CI run is given below, with the model's own figures.

| Corner | Transistors (µA) | Model (µA) | model.error_pct | Limit | zout_1meg_kohm | offset_ua |
|---|---|---|---|---|---|---|
| typical | 19.885 | 19.884 | 0.0033 % | at most 2 % | 294.8 | -0.0037 |
| slow_cold | 18.354 | 18.353 | 0.0044 % | at most 2 % | 402.8 | -0.0022 |
| fast_hot | 21.673 | 21.672 | 0.0040 % | at most 2 % | 195.2 | -0.0069 |

Over frequency the model was checked only against the curves of section 6, outside any row. At 1 MHz it gives 19.644 µA and -9.6 deg at typical (`make model-frequency`), where the transistors give 19.633 µA and -9.8 deg (`make plots`). At 5 MHz, just past the fitted band, it gives 15.608 µA against 15.949 µA, 2.1 % low. The model's amplitude and phase at every code and from 1 kHz to 5 MHz are recorded in doc/records/codes.md and doc/records/frequency.md.

The planted fault ladder_unit_length draws the ladder's unit 1.645 µm long instead of 1.465 µm. In the CI run the model's amplitude at typical fell to 18.02 µA, and the project row model_amplitude (19.4 to 20.6 µA) caught it.

## 9. Layout

excite_core is drawn by layout/excite_core.py from the kit's PCells and measures 92.4 µm by 376.3 µm (34,751 µm², as `make layout` printed it in the CI run). The input pair, the folding sinks and the load mirror are common-centroid, and each output device is interleaved with its Z replica, with dummies at the row ends. Guard rings surround the input pair and both halves of the output stage. `signoff run signoff/excite_core.toml` in the CI run found no DRC error and an LVS match of 37 devices and 11 ports. The bias block, the ladder and the top level are not drawn yet.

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

![excite_core layout](excite_core_layout.png)

## 10. Verification status

The final CI run of 2026-12-24, at commit bc83ed9, ended `SIGNOFF OPEN` for `signoff run signoff/cirque_excite.toml` and `SIGNOFF PASS` for `signoff run signoff/excite_core.toml`. The first met every row of the specification and every project row except hold_step_excursion into 1 nF on the 10 ms supply ramp, which is on the pending list, and caught both circuit faults, trim_bit_order and ladder_unit_length. The second checked DRC, LVS, extraction and zout_1meg_core on the drawn core and caught the layout fault mim_plates. pytest ran 155 tests, all passed. The figures of sections 4 and 5 come from the earlier run at commit 00264af, before the current bound, the hold circuit and the power-good detector; the README, section 3, gives every row from the run at bc83ed9.

signoff/pending, which CI prints, holds the items below.

| Item | State |
|---|---|
| hold_step_excursion | Into 1 nF on a 10 ms supply ramp IOUT - VREF peaks at 0.72 V against 0.45 V, because power-good rises before the hold can sink the 1 µA error. Three attempts are recorded. |
| hold_offset_term | The hold's offset drives 79.2 nA at 4 sigma into 1 kOhm at fast_hot and 52.9 nA at typical, against a budget line of 50 nA. |
| model_hold_admittance | The model's output admittance is still a resistor in parallel with a capacitor. |
| operating_point_fallback | Some operating points, about a quarter of the trim runs among them, come only from ngspice's transient fallback. The zout deck's plain `ac` converges at every corner. |

The following were not done. The bias block, the ladder, the hold, the power-good detector, the steering and the top level are not drawn, so their wiring is not extracted. The EN pin is not built. Antenna rules and voltages across devices are not checked by signoff. ngspice's devices are silent in transient, so the only noise figure is the .noise one of the row noise_10k. The model's loop terms carry no mismatch. The lead-off record gave no figure.
